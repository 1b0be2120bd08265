# THERM changed while RST_Q was held high

## What was seen

The sequencer testbench (tests/cases/tb_seq.sv) failed before LOCK with "THERM taken into the multiplexer while RST_Q is high", once for every frame sent during the wake.

## Cause

The sequencer holds RST_Q high until LOCK, so that the reset core keeps the latch cleared alongside CLR. It also loaded THERM at every START, locked or not. Each load moved the multiplexer's select at the next rising edge of ph4 while RST_Q was high, which is the condition that ends a pulse early once frames run back to back (the design review, R15). Before LOCK, CLR holds the latch reset anyway, so no pulse was harmed, but the multiplexer latch toggled for nothing and the testbench could not tell this case from a real one.

## Fix

THERM now loads only at a START sampled with LOCK high, like SET_Q. It stays at zero through the wake, and the testbench checks the select change against RST_Q at every frame, locked or not.
