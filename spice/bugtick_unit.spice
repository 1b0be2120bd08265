* bugtick unit

.subckt bugtick_unit INP INN TAPP TAPN SMP EN
+ C0 C1 C2 C3 C4 C5 C6 CB0 CB1 CB2 CB3 CB4 CB5 CB6 F0 F1 F2 F3 F4 F5 V R RB PH EDGE VDDA VSS

* delay stage and its phase
xdelay INP INN TAPP TAPN C0 C1 C2 C3 C4 C5 C6 CB0 CB1 CB2 CB3 CB4 CB5 CB6
+ F0 F1 F2 F3 F4 F5 V R RB VDDA VSS bugtick_delay
xbuf TAPP TAPN PH PHB VDDA VSS bugtick_tapbuf

* sampler clocked by its own phase, sampling SMP through the chopper
xchop PH SMP EN sinp sinn s sb VDDA VSS bugtick_chopper
xsamp PH EN sinp sinn s sb EDGE VDDA VSS bugtick_strongarm
.ends bugtick_unit
