"""The controller's logic to the bit: one class a module of rtl/, registers as fields.

outputs() gives a module's combinational outputs from its inputs and registers, and clock() takes
the same inputs and moves the registers as the rising edge does. reset() is the asynchronous reset."""
