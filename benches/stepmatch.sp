blechop stepmatch bench: test sequence from the controller, co-simulated
*------------------------------------------------------------------------------
* stepmatch.sp   +1 and -1 steps from code 0 in test mode
*------------------------------------------------------------------------------

* The test-mode controller drives UP, DN, CHOP_EN and CHOP_SEL through d_cosim
* (Icarus). Its whole sequence runs, 0 +1 0 -1 with chopping off and then on,
* 32 clocks a code, and the bench reads each step where the controller
* strobes it.

.include benches/clocked.inc

.param tm_clocks = 262

* controller, its inputs through adc_bridge at 0.3 and 0.7 of the logic
* level, its outputs through dac_bridge at the logic level with 1 ns edges
VRST    rst_s   0  PWL(0 0 {first/2} 0 {first/2+1n} {vdig})
VTM     tm_s    0  PWL(0 0 {first+skew} 0 {first+skew+1n} {vdig})
VLOW    low_s   0  0

.model ctrl_in  adc_bridge (in_low={0.3*vdig} in_high={0.7*vdig} rise_delay=0.1n fall_delay=0.1n)
.model ctrl_out dac_bridge (out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=1n t_fall=1n)
.model ctrl     d_cosim    simulation="ivlng" sim_args=["blechop_ctrl.vvp"]

AIN     [clk_s rst_s tm_s low_s low_s low_s] [d_clk d_rst_n d_tm_en d_up_in d_dn_in d_chop_in] ctrl_in
ACTRL   [d_clk d_rst_n d_tm_en d_up_in d_dn_in d_chop_in]
+       [d_up d_dn d_chop_en d_chop_sel d_strobe d_tm_done] ctrl
AOUT    [d_up d_dn d_chop_en d_chop_sel d_strobe d_tm_done] [up_s dn_s en_s sel_s strobe done] ctrl_out

* tester inputs
CSTROBE strobe  0  2p
CDONE   done    0  2p

.tran 0.5n {first+tm_clocks*period}
* 10 fF node shunts, as in the static benches: with 1 fF and the extracted
* core the power-up stopped at ff_cold (design notes 4.21)
.option method=gear reltol=1e-3 rshunt=1e13 cshunt=1e-14
.control
* An XSPICE device lowers trtol from 7 to 1 for the whole circuit, which
* made this run about 1.5 times slower than the bench-driven sequence per
* clock. xtrtol keeps the value of the other clocked benches.
set xtrtol=7
shell iverilog -g2012 -s blechop_ctrl_cosim -o blechop_ctrl.vvp $ROOT/rtl/blechop_ctrl.sv $ROOT/tb/blechop_ctrl_cosim.sv
optran 0 0 0 20n 40u 0
save clk strobe done en_s vout supply ready rdyb nline pline
run
set filetype=ascii
write tran.raw clk strobe done en_s vout supply ready rdyb nline pline
.endc
.end
