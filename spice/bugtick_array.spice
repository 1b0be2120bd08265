* bugtick array

.subckt bugtick_array CLK REF STAT ENABLE4 LC0 LC1 LC2 LC3 LC4 LC5 LC6 LCB0 LCB1 LCB2 LCB3 LCB4 LCB5 LCB6 LF0 LF1 LF2 LF3 LF4 LF5 LV1 LV2 LV3 LV4 LV5 LV6 LV7 LV8 LR LRB
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 EDGE0 EDGE1 EDGE2 EDGE3 EDGE4 EDGE5 EDGE6 EDGE7 EDGE8 VDDA VSS

* wire estimate a tap node: 0.1 fF/um, the local route and the two matching routes of the
* first circuit, which the ramp nodes keep until the delay cell is revised
.param cwire_tap=35f

* clock and reference input stages
xinclk CLK clkp clkn VDDA VSS bugtick_inbuf
xinref REF refp refn VDDA VSS bugtick_inbuf

* lead cell, so that U0 is driven by a ramp; its vernier unit stays off
xlead clkp clkn tpl tnl LC0 LC1 LC2 LC3 LC4 LC5 LC6 LCB0 LCB1 LCB2 LCB3 LCB4 LCB5 LCB6 LF0 LF1 LF2 LF3 LF4 LF5 VDDA LR LRB VDDA VSS bugtick_delay
xbuflead tpl tnl phl phbl VDDA VSS bugtick_tapbuf

* units: U8 samples ph0 one period later, U4 the complement of ph0, the others REF
* U0 carries no vernier unit
xu0 tpl tnl tp0 tn0 refp STAT LC0 LC1 LC2 LC3 LC4 LC5 LC6 LCB0 LCB1 LCB2 LCB3 LCB4 LCB5 LCB6 LF0 LF1 LF2 LF3 LF4 LF5 VDDA LR LRB PH0 EDGE0 VDDA VSS bugtick_unit
xu1 tp0 tn0 tp1 tn1 refp STAT LC0 LC1 LC2 LC3 LC4 LC5 LC6 LCB0 LCB1 LCB2 LCB3 LCB4 LCB5 LCB6 LF0 LF1 LF2 LF3 LF4 LF5 LV1 LR LRB PH1 EDGE1 VDDA VSS bugtick_unit
xu2 tp1 tn1 tp2 tn2 refp STAT LC0 LC1 LC2 LC3 LC4 LC5 LC6 LCB0 LCB1 LCB2 LCB3 LCB4 LCB5 LCB6 LF0 LF1 LF2 LF3 LF4 LF5 LV2 LR LRB PH2 EDGE2 VDDA VSS bugtick_unit
xu3 tp2 tn2 tp3 tn3 refp STAT LC0 LC1 LC2 LC3 LC4 LC5 LC6 LCB0 LCB1 LCB2 LCB3 LCB4 LCB5 LCB6 LF0 LF1 LF2 LF3 LF4 LF5 LV3 LR LRB PH3 EDGE3 VDDA VSS bugtick_unit
* U4 steers the coarse search and is stopped from LOCK until the next wake
xu4 tp3 tn3 tp4 tn4 ph0b ENABLE4 LC0 LC1 LC2 LC3 LC4 LC5 LC6 LCB0 LCB1 LCB2 LCB3 LCB4 LCB5 LCB6 LF0 LF1 LF2 LF3 LF4 LF5 LV4 LR LRB PH4 EDGE4 VDDA VSS bugtick_unit
xu5 tp4 tn4 tp5 tn5 refp STAT LC0 LC1 LC2 LC3 LC4 LC5 LC6 LCB0 LCB1 LCB2 LCB3 LCB4 LCB5 LCB6 LF0 LF1 LF2 LF3 LF4 LF5 LV5 LR LRB PH5 EDGE5 VDDA VSS bugtick_unit
xu6 tp5 tn5 tp6 tn6 refp STAT LC0 LC1 LC2 LC3 LC4 LC5 LC6 LCB0 LCB1 LCB2 LCB3 LCB4 LCB5 LCB6 LF0 LF1 LF2 LF3 LF4 LF5 LV6 LR LRB PH6 EDGE6 VDDA VSS bugtick_unit
xu7 tp6 tn6 tp7 tn7 refp STAT LC0 LC1 LC2 LC3 LC4 LC5 LC6 LCB0 LCB1 LCB2 LCB3 LCB4 LCB5 LCB6 LF0 LF1 LF2 LF3 LF4 LF5 LV7 LR LRB PH7 EDGE7 VDDA VSS bugtick_unit
* U8 holds the lock and is always clocked
xu8 tp7 tn7 tp8 tn8 PH0 VDDA LC0 LC1 LC2 LC3 LC4 LC5 LC6 LCB0 LCB1 LCB2 LCB3 LCB4 LCB5 LCB6 LF0 LF1 LF2 LF3 LF4 LF5 LV8 LR LRB PH8 EDGE8 VDDA VSS bugtick_unit

* local complement of ph0 for U4, as the chopper's input inverter
xph0bp ph0b PH0 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph0bn ph0b PH0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.65 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ph0 carries U8's chopper and the complement for U4, so every other phase carries two dummies
xload1a PH1 VDDA VSS bugtick_smpload
xload1b PH1 VDDA VSS bugtick_smpload
xload2a PH2 VDDA VSS bugtick_smpload
xload2b PH2 VDDA VSS bugtick_smpload
xload3a PH3 VDDA VSS bugtick_smpload
xload3b PH3 VDDA VSS bugtick_smpload
xload4a PH4 VDDA VSS bugtick_smpload
xload4b PH4 VDDA VSS bugtick_smpload
xload5a PH5 VDDA VSS bugtick_smpload
xload5b PH5 VDDA VSS bugtick_smpload
xload6a PH6 VDDA VSS bugtick_smpload
xload6b PH6 VDDA VSS bugtick_smpload
xload7a PH7 VDDA VSS bugtick_smpload
xload7b PH7 VDDA VSS bugtick_smpload
xload8a PH8 VDDA VSS bugtick_smpload
xload8b PH8 VDDA VSS bugtick_smpload

* terminator, so that tap 8 sees a next cell
xterm tp8 tn8 VDDA VSS bugtick_term

* equal wire load on every tap node
cwpl tpl VSS {cwire_tap}
cwnl tnl VSS {cwire_tap}
cwp0 tp0 VSS {cwire_tap}
cwn0 tn0 VSS {cwire_tap}
cwp1 tp1 VSS {cwire_tap}
cwn1 tn1 VSS {cwire_tap}
cwp2 tp2 VSS {cwire_tap}
cwn2 tn2 VSS {cwire_tap}
cwp3 tp3 VSS {cwire_tap}
cwn3 tn3 VSS {cwire_tap}
cwp4 tp4 VSS {cwire_tap}
cwn4 tn4 VSS {cwire_tap}
cwp5 tp5 VSS {cwire_tap}
cwn5 tn5 VSS {cwire_tap}
cwp6 tp6 VSS {cwire_tap}
cwn6 tn6 VSS {cwire_tap}
cwp7 tp7 VSS {cwire_tap}
cwn7 tn7 VSS {cwire_tap}
cwp8 tp8 VSS {cwire_tap}
cwn8 tn8 VSS {cwire_tap}
.ends bugtick_array
