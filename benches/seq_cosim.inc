* the d_cosim model, written by make with a path that survives lowercasing;
* ngspice looks for a relative include beside the including file
.include ../build/rtl/bls_sequencer_vvp.inc

* bridges, with vdd from the deck
.model sequencer_input adc_bridge in_low={vdd/2} in_high={vdd/2}
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=2n t_fall=2n

* inputs
asequencer_input [clk rst_n test byp csel0 csel1 csel2]
+ [sequencer_clk sequencer_rst_n sequencer_test sequencer_byp
+  sequencer_csel0 sequencer_csel1 sequencer_csel2] sequencer_input

* icarus vector ports, most significant bit first
asequencer
+ [sequencer_csel2 sequencer_csel1 sequencer_csel0 sequencer_byp sequencer_test
+  sequencer_rst_n sequencer_clk]
+ [sequencer_pre sequencer_ready sequencer_paden sequencer_calen
+  sequencer_lsel8 sequencer_lsel7 sequencer_lsel6 sequencer_lsel5 sequencer_lsel4
+  sequencer_lsel3 sequencer_lsel2 sequencer_lsel1 sequencer_lsel0
+  sequencer_bypc8 sequencer_bypc7 sequencer_bypc6 sequencer_bypc5 sequencer_bypc4
+  sequencer_bypc3 sequencer_bypc2 sequencer_bypc1 sequencer_bypc0
+  sequencer_smp8 sequencer_smp7 sequencer_smp6 sequencer_smp5 sequencer_smp4
+  sequencer_smp3 sequencer_smp2 sequencer_smp1 sequencer_smp0] sequencer_logic

* outputs
asequencer_output
+ [sequencer_smp0 sequencer_smp1 sequencer_smp2 sequencer_smp3 sequencer_smp4
+  sequencer_smp5 sequencer_smp6 sequencer_smp7 sequencer_smp8
+  sequencer_bypc0 sequencer_bypc1 sequencer_bypc2 sequencer_bypc3 sequencer_bypc4
+  sequencer_bypc5 sequencer_bypc6 sequencer_bypc7 sequencer_bypc8
+  sequencer_lsel0 sequencer_lsel1 sequencer_lsel2 sequencer_lsel3 sequencer_lsel4
+  sequencer_lsel5 sequencer_lsel6 sequencer_lsel7 sequencer_lsel8
+  sequencer_calen sequencer_paden sequencer_ready sequencer_pre]
+ [smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8
+  bypc0 bypc1 bypc2 bypc3 bypc4 bypc5 bypc6 bypc7 bypc8
+  lsel0 lsel1 lsel2 lsel3 lsel4 lsel5 lsel6 lsel7 lsel8
+  calen paden ready pre] sequencer_output
