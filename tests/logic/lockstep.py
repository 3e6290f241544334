from dataclasses import dataclass

import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

# inputs are read this long before the rising edge, after every driver has moved
BEFORE_EDGE_PS = 10
REFERENCE_PS = 4000
REPORTED = 20


@dataclass(frozen=True)
class Port:
    name: str
    count: int = 0
    signed: bool = False


def ports(names):
    """Ports from names, 'position:3' for a packed array of three, 'error:s' for a signed value."""
    found = []
    for text in names:
        name, *marks = text.split(":")
        count = next((int(mark) for mark in marks if mark.isdigit()), 0)
        found.append(Port(name, count, "s" in marks))
    return found


def read(handle, port):
    signal = getattr(handle, port.name)
    width = len(signal)
    value = int(signal.value)
    if port.count:
        size = width // port.count
        items = [(value >> (size * k)) & ((1 << size) - 1) for k in range(port.count)]
        if port.signed:
            items = [item - (1 << size) if item >> (size - 1) else item for item in items]
        return np.array(items, dtype=np.int64)
    if port.signed and value >> (width - 1):
        value -= 1 << width
    return value


def packed(handle, port, value):
    """The twin's value as the signal's unsigned bits."""
    width = len(getattr(handle, port.name))
    if port.count:
        size = width // port.count
        word = 0
        for k, item in enumerate(np.asarray(value).ravel()):
            word |= (int(item) & ((1 << size) - 1)) << (size * k)
        return word
    return int(value) & ((1 << width) - 1)


class Lockstep:
    """A twin module run beside its RTL instance on the RTL instance's own inputs.

    Each cycle the inputs are read just before the rising edge and the twin's combinational
    outputs compared there; after the edge its registers are compared. The twin is reset
    whenever the instance's rst_n is low."""

    def __init__(self, handle, twin, inputs, outputs, registers, clock, label):
        self.handle = handle
        self.twin = twin
        self.inputs = ports(inputs)
        self.outputs = ports(outputs)
        self.registers = ports(registers)
        self.clock = clock
        self.label = label
        self.cycles = 0
        self.compared = 0
        self.differences = []

    def note(self, kind, port, twin, rtl):
        if len(self.differences) < REPORTED:
            self.differences.append(f"{self.label} cycle {self.cycles}: {kind} {port.name} "
                                    f"twin {twin:#x} rtl {rtl:#x}")
        else:
            self.differences.append(None)

    def compare(self, kind, ports_, values):
        for port, value in zip(ports_, values):
            twin = packed(self.handle, port, value)
            rtl = int(getattr(self.handle, port.name).value)
            if twin != rtl:
                self.note(kind, port, twin, rtl)

    def register_values(self):
        return [getattr(self.twin, port.name) for port in self.registers]

    async def run(self, cycles):
        for _ in range(cycles):
            await FallingEdge(self.clock)
            await Timer(REFERENCE_PS // 2 - BEFORE_EDGE_PS, unit="ps")
            await ReadOnly()
            self.cycles += 1
            if int(self.handle.rst_n.value) == 0:
                self.twin.reset()
                continue
            values = [read(self.handle, port) for port in self.inputs]
            result = self.twin.outputs(*values)
            if len(self.outputs) == 1:
                result = (result,)
            self.compare("output", self.outputs, result)
            self.twin.clock(*values)
            await RisingEdge(self.clock)
            await ReadOnly()
            self.compare("register", self.registers, self.register_values())
            self.compared += 1

    def check(self, least=1):
        assert self.compared >= least, f"{self.label}: {self.compared} cycles compared, fewer than {least}"
        shown = [line for line in self.differences if line is not None]
        assert not self.differences, (f"{self.label}: {len(self.differences)} differences in {self.compared} "
                                      "cycles, first ones:\n" + "\n".join(shown))
