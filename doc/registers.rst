Registers
=========

The controller (``rtl/ostrel_ctrl.sv``) is the register block (``rtl/regs.sv``) in front of the
loop logic (``rtl/ostrel_core.sv``). The block holds sixteen 16-bit registers on a synchronous bus
clocked by ``ckr``. It is reset by ``rst_n`` together with the core, and every setting of the core
comes from it.

Bus
---

======== ===== ===================================================
Port     Width Function
======== ===== ===================================================
wr_en    1     write ``wdata`` to ``addr`` on the rising edge
addr     4     register address
wdata    16    write data
rdata    16    read data of ``addr``, registered on the rising edge
======== ===== ===================================================

Read data is registered, so the register addressed before a rising edge shows on ``rdata`` just
after that edge. The bus must stay idle until the core's reset synchroniser has released, two
edges of ``ckr`` after ``rst_n`` rises. A write to a read-only register changes nothing.

Map
---

======= ========= ====== ============================================================================
Address Name      Access Contents
======= ========= ====== ============================================================================
0x0     CTRL      rw     settings, see below
0x1     FCW       rw     control word, bits 4:0, any value accepted (reset 18)
0x2     ALPHA     rw     proportional gain, 2^-16 (reset ``ALPHA_DEFAULT`` of the package)
0x3     RHO       rw     integral gain, 2^-20 (reset ``RHO_DEFAULT`` of the package)
0x4     STATUS    ro     bits 3:0 state, 4 locked, 5 calibration failed, 6 saturated, 7 slip
0x5     CODES     ro     coarse code in bits 10:6, medium code in bits 5:0
0x6     FINE      ro     fine code in bits 5:0
0x7     PERIOD    rw     write: period seed; read: period estimate, TDC steps in Q8.8 (reset 6979)
0x8     GAIN      rw     write: gain seed; read: gain estimate, DCO cycles a reference period per fine
                         code in 2^-18 (reset 3831)
0x9     RATIO     rw     write: ratio seed; read: mean medium-to-fine ratio in Q8.8 (reset 3717)
0xA     LOSSES    ro     losses of lock
0xB     SEARCHES  ro     band searches
0xC     PRESET    rw     preset codes: coarse in bits 15:11, medium in 10:5, fine in 4:0 (reset 16, 32, 16)
0xD     FRACTION  rw     fraction of the preset fine code, 1/256, bits 7:0 (reset 0)
0xE     DUTY      rw     duty seed, 2^-16, read back as written (reset 0x8000)
0xF     PHASE     ro     phase error, signed, 2^-12 UI
======= ========= ====== ============================================================================

The codes are in the frequency sense. Writing PERIOD, GAIN or RATIO sets the seed, and reading
returns the estimate. While the core is in reset or in the preset wait the estimates are the
seeds. The reset seeds suit word 18 on figures midway between the slow and fast corners.

=== ============== ============================================================================
Bit Field          Function
=== ============== ============================================================================
0   enable         runs the loop; clearing it stops the ring after two cycles under bypass
1   standby        standby request, stored and read back only
2   saff_dither    enables the SAFF clock dither; must be set whenever ``enable`` is set, because
                   the fine-gain estimate needs the dither. With it clear the gain estimate falls
                   low and the bandwidth is not held (design notes, "Gain estimate in a noiseless
                   lock")
3   gear_override  holds the loop filter in its wide gear
4   preset_start   with enable, starts from the preset codes and seeds instead of a band search
6:5 preset_wait    last cycle of the preset start's wait, counted from 0 (reset 3)
=== ============== ============================================================================

Standby has no state of its own yet, so the request bit drives nothing in the core.

Preset wait
-----------

A preset start loads the codes and seeds in reset and then waits ``preset_wait`` + 1 cycles
before alignment. The ring starts at the beginning of the wait under bypass, which is held for
the first two cycles of the wait. Alignment therefore always follows a count taken on a retimed
edge. The reset value of 3 gives a wait of four cycles, two of them retimed. A value of 2 gives
three cycles, and a value of 1 gives the shortest wait of two cycles, of which only the first is
under bypass. A value of 0 acts as 1, because a wait of one cycle would align on a count taken
under bypass.

=========== ============== ============ =======================================
preset_wait Cycles of wait Under bypass Alignment after the preset load (cycles)
=========== ============== ============ =======================================
0, 1        2              1            2
2           3              2            3
3           4              2            4
=========== ============== ============ =======================================

The lock bench starts with ``preset_wait`` at 1, which saves two reference cycles of transistor
simulation against the reset value.

Cosimulation
------------

The d_cosim wrapper (``rtl/ostrel_cosim.v``) instantiates ``ostrel_core`` alone and drives its
settings, the preset wait included, as constants from its input vector. A bus write would cost
the transistor deck one reference cycle, about 1,600 time steps, for each register written. The
gains are tied to ``ALPHA_DEFAULT`` and ``RHO_DEFAULT``, as the registers are out of reset.
