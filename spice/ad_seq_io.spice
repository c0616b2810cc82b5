* ----------------------------------------------------------------------------
* ad_seq_io.spice  Hop sequencer co-simulated in Icarus
* ----------------------------------------------------------------------------

.subckt ad_seq_io VDD VSS CLK RST_N REQ REQ_LO TRIP SEL_LO FIRE READY REJECT ERR

* The d_cosim card is written by make rtl with the absolute path of the image,
* because ngspice opens sim_args from its working folder and lowers its case.
.include ../build/rtl/ad_seq_cosim.spice

* inputs
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(REQ VSS) %vd(REQ_LO VSS) %vd(TRIP VSS)]
+   [d_clk d_rst_n d_req d_req_lo d_trip] ad_seq_in
.model ad_seq_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* sequencer
aseq [d_clk d_rst_n d_req d_req_lo d_trip] [d_sel_lo d_fire d_ready d_reject d_err] ad_seq_logic

* outputs
aout [d_sel_lo d_fire d_ready d_reject d_err]
+    [%vd(q_sel_lo VSS) %vd(q_fire VSS) %vd(q_ready VSS) %vd(q_reject VSS) %vd(q_err VSS)] ad_seq_out
.model ad_seq_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* output port buffers
* The flow ends every output port in its port buffer (buf_4), so the macro pins
* see that cell's edge and drive rather than the bridge's.
xob_sel    q_sel_lo VSS VSS VDD VDD SEL_LO sky130_fd_sc_hd__buf_4
xob_fire   q_fire   VSS VSS VDD VDD FIRE   sky130_fd_sc_hd__buf_4
xob_ready  q_ready  VSS VSS VDD VDD READY  sky130_fd_sc_hd__buf_4
xob_reject q_reject VSS VSS VDD VDD REJECT sky130_fd_sc_hd__buf_4
xob_err    q_err    VSS VSS VDD VDD ERR    sky130_fd_sc_hd__buf_4

.ends ad_seq_io
