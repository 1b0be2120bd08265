# Every output unknown when PD starts high without an edge

## What was seen

The first lock testbench run showed COARSE, F and LOCK unknown for the whole simulation.

## Cause

The wake reset block clears its flops on the rising edge of PD, as an asynchronous reset is written in synthesisable SystemVerilog. The testbench declared PD with an initial value of 1, which makes no event, so the reset never acted and the controller and sequencer stayed unknown.

## Fix

The testbenches now start PD unknown and raise it half a nanosecond later, which is what the co-simulation does: ngspice drives the input vector from unknown at its first step. A short d_cosim check of build/logic/bugtick_logic.vvp with PD high from time zero showed every output known from 1.05 ns (the bridge delay) at its reset value. If you write a bench that drives the logic, start PD from unknown or from low.
