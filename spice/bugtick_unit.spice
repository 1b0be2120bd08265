* bugtick unit

.subckt bugtick_unit INP INN TAPP TAPN REFP REFN DAP DAN DBP DBN EN
+ C0 C1 C2 C3 C4 C5 C6 CB0 CB1 CB2 CB3 CB4 CB5 CB6 F0 F1 F2 F3 F4 F5 V R RB PH EDGE VDDA VSS

* delay stage and its phase
xdelay INP INN TAPP TAPN C0 C1 C2 C3 C4 C5 C6 CB0 CB1 CB2 CB3 CB4 CB5 CB6
+ F0 F1 F2 F3 F4 F5 V R RB VDDA VSS bugtick_delay
xbuf TAPP TAPN PH PHB VDDA VSS bugtick_tapbuf

* chopped detector
xchop TAPP TAPN REFP REFN PH EN DEC INAP INAN INBP INBN CK EDGE VDDA VSS bugtick_chopper
xcomp CK INAP INAN INBP INBN DEC DECB VDDA VSS bugtick_strongarm

* dummy REF pairs, so every tap carries three detector pairs
xdummya DAP DAN VDDA VSS bugtick_refload
xdummyb DBP DBN VDDA VSS bugtick_refload
.ends bugtick_unit
