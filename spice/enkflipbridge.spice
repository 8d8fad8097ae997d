* enkflipbridge top level
* the including deck defines the d_cosim model flip_cal_logic, which runs
* build/rtl/flip_cal_cosim.vvp, and the parameter vlogic
* CLK is a digital node of the co-simulated logic: an analog clock makes
* every edge a breakpoint of the analog solver, which cost 30 times the
* run time of a 20 ms run

.include flip_sw_wells.spice
.include flip_drv_wells.spice
.include ad_pass_wells.spice

.subckt enkflipbridge PZP PZN LX VR VCC VDD VSS CLK RST_N FLIP_EN CODE_LOAD
+ CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 CODE_IN5
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5

* rectifier
xnvc PZP PZN VNVC VSS nvc
xpass VNVC VR GATE VSS BODY ad_pass
xpass_wells VNVC VR BODY VSS ad_pass_wells
xcomp VNVC VR GATE ON IBAD VCC VSS ad_comp
xbias VCC VSS IBAD IBZC bias

* flip path
xdrv FLIPX_A FLIPN_A GX GN S VCC VDD VSS BOOT flip_drv
xdrv_wells BOOT S VSS flip_drv_wells
xsw LX PZN GX GN S VR VSS flip_sw
xsw_wells LX PZN S VR VSS flip_sw_wells
xzc LX PZN CMP_EN_A FLIP_A SIGN IBZC VCC VDD VSS zc_comp

* level shifters into the logic; ls_down inverts, so the logic sees ad_on_n
xls_on ON AD_ON_N VDD VSS ls_down
xls_pzp PZP PZP_LOW VDD VSS ls_down

* estimated loads of the wires between the blocks; the extraction of the
* drawn core covers only the wiring inside ad_comp and bias
cw_gate GATE VSS 50f
cw_vnvc VNVC VSS 100f
cw_on ON VSS 10f
cw_lx LX VSS 200f
cw_s S VSS 200f

* flip_cal, co-simulated
alog_in [RST_N FLIP_EN AD_ON_N PZP_LOW SIGN CODE_LOAD CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0]
+ [d_rst_n d_flip_en d_ad_on_n d_pzp_low d_sign d_code_load d_in5 d_in4 d_in3 d_in2 d_in1 d_in0] to_logic
alog [CLK d_rst_n d_flip_en d_ad_on_n d_pzp_low d_sign d_code_load d_in5 d_in4 d_in3 d_in2 d_in1 d_in0]
+ [d_flipx d_flipn d_flip d_cmp_en d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] flip_cal_logic
alog_out [d_flipx d_flipn d_flip d_cmp_en d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [FLIPX_L FLIPN_L FLIP_L CMP_EN_L CODE5_L CODE4_L CODE3_L CODE2_L CODE1_L CODE0_L] from_logic
.model to_logic adc_bridge(in_low=0.6 in_high=1.0 rise_delay=1n fall_delay=1n)
.model from_logic dac_bridge(out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=0.3n t_fall=0.3n)

* output buffers of the logic, kit cells on VDD
xbuf_flipx FLIPX_L VSS VSS VDD VDD FLIPX_A sky130_fd_sc_hd__buf_2
xbuf_flipn FLIPN_L VSS VSS VDD VDD FLIPN_A sky130_fd_sc_hd__buf_2
xbuf_flip FLIP_L VSS VSS VDD VDD FLIP_A sky130_fd_sc_hd__buf_2
xbuf_cmp CMP_EN_L VSS VSS VDD VDD CMP_EN_A sky130_fd_sc_hd__buf_2
xbuf_code0 CODE0_L VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
xbuf_code1 CODE1_L VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
xbuf_code2 CODE2_L VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
xbuf_code3 CODE3_L VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
xbuf_code4 CODE4_L VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
xbuf_code5 CODE5_L VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_2
.ends enkflipbridge
