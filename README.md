# bugtick

Bugtick is the fine-time stage of a hearing-aid class-D pulse generator on SKY130. It is an eight-tap delay line whose total delay is locked to one period of the counter clock (12.288 MHz, or 6.144 MHz with SLOW high), so that the falling edge of a PWM pulse can be placed on any of eight equal phases. The line sits on its own supply behind a power-down header, and a SystemVerilog controller locks it again within microseconds of every wake.

```
            VDD --[header]-- VDDA (line, detectors, mux, flip-flop, code drivers, controller, sequencer)
CLK -> input stage -> lead -> U0 -> U1 -> U2 -> ... -> U8 -> terminator
                              |t0   |t1              |t8
                              ph0   ph1 ...          ph8
      ph0..ph7 -> thermometer mux -> reset sense amp --+
      ph0 -> dummy mux leg -> set sense amp -----------+-> SR latch -> PWM
Each unit Uk: delay cell, tap buffer, chopper, StrongARM comparator -> EDGE[k]
EDGE[4], EDGE[8] -> controller -> COARSE[6:0], FINE[5:0], VERN[8:1] -> code drivers
START, MATCH, CODE[2:0] -> sequencer -> SET_Q, RST_Q, CLR, THERM[6:0]
PD -> wake reset (on VDD) -> reset of controller and sequencer
```

## Status

The design is being built. Every row of the specification that is not met yet, and every part that is not built yet, is listed with its reason in `signoff/pending`, which CI prints.

| Row | Figure | Corner | Source | Run |
|---|---|---|---|---|
| (no figure recorded yet) | | | | |

## Tools

The project needs the `signoff` command, which judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. It also needs ngspice 45 with d_cosim, xschem, Icarus Verilog 13, Python 3 with NumPy and pytest, and the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`).

## Use

Run the wake bench at the typical corner:

```
make wake
```

Run the tests:

```
make test
```

CI (`.ci/run`) builds the netlists and the logic from source, runs the tests, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.
