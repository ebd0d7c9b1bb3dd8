.subckt buslinesink IREF PAD BUS0 BUS1 BUS2 BUS3 BUS4 BUS5 BUS6 BUS7
+ SMP0 SMP1 SMP2 SMP3 SMP4 SMP5 SMP6 SMP7 SMP8 BYP0 BYP1 BYP2 BYP3 BYP4 BYP5 BYP6 BYP7 BYP8
+ LSEL0 LSEL1 LSEL2 LSEL3 LSEL4 LSEL5 LSEL6 LSEL7 LSEL8 CALEN PADEN PRE VDD VSS

xref IREF VB VDSR VBB ICAL CALEN VDD VSS bls_ref

xarray OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUTS VB VDSR VBB
+ SMP0 SMP1 SMP2 SMP3 SMP4 SMP5 SMP6 SMP7 SMP8 BYP0 BYP1 BYP2 BYP3 BYP4 BYP5 BYP6 BYP7 BYP8
+ VDD VSS bls_sinkarray

xmux OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUTS BUS0 BUS1 BUS2 BUS3 BUS4 BUS5 BUS6 BUS7
+ VB VDSR VBB ICAL PAD LSEL0 LSEL1 LSEL2 LSEL3 LSEL4 LSEL5 LSEL6 LSEL7 LSEL8 CALEN PADEN PRE
+ VDD VSS bls_tmux

* routes from bls_ref to the drawn array, whose own wiring comes from extraction
cvbw VB VSS 20f
cvdw VDSR VSS 20f
cvbbw VBB VSS 20f
.ends
