* Ludex readout channel
* The sequencer is a d_cosim instance of model sequencer_logic, which the testbench defines
* because the path of the compiled logic is only known there.

* ANALOG PART
* Every block with its switch controls on ports, for benches that hold the controls at DC.
.subckt channel_analog in pre s out cal vph vpl vbase vthr vclamp ibias trim0 trim1 trim2 holes
+ comp reset park track bypass clamp settle pump0 pump1 pump2 pump3 pump4 pump5 pump6 vdd vss
XCinj in cal cap_cmim w=18.2u l=18.2u                            ; 0.5 pF test charge, top plate on in
xbias ibias bn_pre bp_pre bn_disc bp_fol vdd vss bias
xpreamp in pre vbase reset settle bn_pre bp_pre vdd vss preamp
xcore in pre vthr trim0 trim1 trim2 holes comp pump0 pump1 pump2 pump3 pump4 pump5 pump6
+ vph vpl bn_disc vdd vss core
xsampler pre s vbase vclamp track park bypass clamp vdd vss sampler
xfollower s out bp_fol settle vdd vss follower

* WIRE LOADS
* Estimates on the nets between blocks, which no layout holds until the channel is assembled.
* The blocks' own wiring comes from their extraction.
Cw_in in vss 300f
Cw_pre pre vss 60f
Cw_comp comp vss 10f
Cb_inj cal vss 3f                                                ; Cinj bottom plate over substrate
.ends channel_analog

* ANALOG PART BEHIND ITS LOGIC BOUNDARY
* The rst_n receiver and the drivers of the sequencer's phases around the analog part. Benches in
* which no logic acts before the measured event drive the phases here from sources.
.subckt channel_driven in pre s out cal vph vpl vbase vthr vclamp ibias trim0 trim1 trim2 holes
+ comp rst_n settle reset_b park_b track_b bypass_b clamp_b
+ pump0_b pump1_b pump2_b pump3_b pump4_b pump5_b pump6_b vdd vss

xanalog in pre s out cal vph vpl vbase vthr vclamp ibias trim0 trim1 trim2 holes comp
+ reset park track bypass clamp settle pump0 pump1 pump2 pump3 pump4 pump5 pump6 vdd vss
+ channel_analog

* POWER-ON SETTLE
* The rst_n receiver drives the settle switches of the bias holds directly, so that they close
* with the supply and need no clock.
xrx_rst settle rst_n vdd vss sg13g2_inv_1

* PHASE DRIVERS
xdr_reset reset reset_b vdd vss sg13g2_inv_2
xdr_park park park_b vdd vss sg13g2_inv_2
xdr_track track track_b vdd vss sg13g2_inv_2
xdr_bypass bypass bypass_b vdd vss sg13g2_inv_2
xdr_clamp clamp clamp_b vdd vss sg13g2_inv_2
xdr_pump0 pump0 pump0_b vdd vss sg13g2_inv_2
xdr_pump1 pump1 pump1_b vdd vss sg13g2_inv_2
xdr_pump2 pump2 pump2_b vdd vss sg13g2_inv_2
xdr_pump3 pump3 pump3_b vdd vss sg13g2_inv_2
xdr_pump4 pump4 pump4_b vdd vss sg13g2_inv_2
xdr_pump5 pump5 pump5_b vdd vss sg13g2_inv_2
xdr_pump6 pump6 pump6_b vdd vss sg13g2_inv_2

* WIRE LOADS
Cw_settle settle vss 60f
Cw_reset reset vss 40f
Cw_park park vss 30f
Cw_track track vss 30f
Cw_bypass bypass vss 30f
Cw_clamp clamp vss 30f
Cw_pump0 pump0 vss 20f
Cw_pump1 pump1 vss 20f
Cw_pump2 pump2 vss 20f
Cw_pump3 pump3 vss 20f
Cw_pump4 pump4 vss 20f
Cw_pump5 pump5 vss 20f
Cw_pump6 pump6 vss 20f
.ends channel_driven

* WHOLE CHANNEL
.subckt channel in pre out cal vph vpl vbase vthr vclamp ibias clk slot rst_n trim0 trim1 trim2
+ holes code0 code1 code2 ovf vdd vss

xdriven in pre s out cal vph vpl vbase vthr vclamp ibias trim0 trim1 trim2 holes comp
+ rst_n rst_n_b reset_b park_b track_b bypass_b clamp_b
+ pump0_b pump1_b pump2_b pump3_b pump4_b pump5_b pump6_b vdd vss channel_driven

* LOGIC INPUT RECEIVERS
* Inverters rather than buffers keep the transistor count of each run down; the bridges put
* the polarity back. The rst_n receiver is in channel_driven.
xrx_clk clk_b clk vdd vss sg13g2_inv_1
xrx_slot slot_b slot vdd vss sg13g2_inv_1
xrx_comp comp_b comp vdd vss sg13g2_inv_1
xrx_holes holes_b holes vdd vss sg13g2_inv_1
arx [holes_b comp_b slot_b rst_n_b clk_b] [holes_bd comp_bd slot_bd rst_n_bd clk_bd] logic_in

* SEQUENCER
* d_cosim takes the first node of a vector as its highest bit.
alogic [~holes_bd ~comp_bd ~slot_bd ~rst_n_bd ~clk_bd]
+ [ovf_d code2_d code1_d code0_d pump6_d pump5_d pump4_d pump3_d pump2_d pump1_d pump0_d
+ clamp_n_d bypass_d track_d park_n_d reset_n_d] sequencer_logic
atx [~ovf_d ~code2_d ~code1_d ~code0_d ~pump6_d ~pump5_d ~pump4_d ~pump3_d ~pump2_d ~pump1_d
+ ~pump0_d clamp_n_d ~bypass_d ~track_d park_n_d reset_n_d]
+ [ovf_b code2_b code1_b code0_b pump6_b pump5_b pump4_b pump3_b pump2_b pump1_b pump0_b
+ clamp_b bypass_b track_b park_b reset_b] logic_out

* CODE DRIVERS
xdr_code0 code0 code0_b vdd vss sg13g2_inv_4
xdr_code1 code1 code1_b vdd vss sg13g2_inv_4
xdr_code2 code2 code2_b vdd vss sg13g2_inv_4
xdr_ovf ovf ovf_b vdd vss sg13g2_inv_4

* The bridges stand for the flip-flop outputs of the synthesised logic; the kit's inverters after
* them give the real edges. The receiver threshold follows the supply.
* One threshold and no band: a sample inside the band reads as unknown, and 0 to X to 1 is two
* rising edges to the logic, which sent two quanta on one clock edge.
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=300p t_fall=300p
.ends channel
