* altcolsd: one column of the ADC macro: the modulator on transistors and its logic
.include modulator.spice
.subckt altcolsd VDDA VDDD VSS VIN VMAX VMIN IBIAS CLK ROW PD BIT
+ WORD15 WORD14 WORD13 WORD12 WORD11 WORD10 WORD9 WORD8 WORD7 WORD6 WORD5 WORD4 WORD3 WORD2 WORD1 WORD0 READY
xmod VDDA VSS VIN VMAX VMIN IBIAS CLK PD RST_INT BIT BITB modulator
* ---- logic: analog pins to digital. Nothing ideal sits between the analog blocks: the bridges only stand
* for the logic's own cells, which are not on transistors yet. Inputs are read at half the logic supply (vddd / 2)
abr_in [CLK PD ROW BIT] [d_clk d_pd d_row d_bit] altcolsd_adc
.model altcolsd_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1e-12 fall_delay=1e-12)
* the logic (rtl/col_logic.sv with the chip's rtl/coef_gen.sv, wrapped in rtl/altcolsd_logic.sv) runs in
* Icarus through ngspice's d_cosim
alogic [d_clk d_pd d_row d_bit]
+ [d_w15 d_w14 d_w13 d_w12 d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_ready d_rst d_first d_last]
+ altcolsd_logic
* the logic's clock-to-output delay is 0.3 ns; build/logic/altcolsd_logic.vvp is built from the RTL by `make`
.model altcolsd_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/altcolsd_logic.vvp"] delay=0.3e-9
* outputs are driven between 0 and vddd with 0.3 ns edges, as the logic's output cells would into a few fF
abr_out [d_w15 d_w14 d_w13 d_w12 d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_ready d_rst d_first d_last]
+ [WORD15 WORD14 WORD13 WORD12 WORD11 WORD10 WORD9 WORD8 WORD7 WORD6 WORD5 WORD4 WORD3 WORD2 WORD1 WORD0 READY RST_INT FIRST LAST]
+ altcolsd_dac
.model altcolsd_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.3e-9 t_fall=0.3e-9)
* ---- wire estimates
cw_rst RST_INT VSS 5f
.ends altcolsd
