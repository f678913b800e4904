*==============================================================================
* blechop_clkgen.spice
* Chopper phases and DAC hold pulse from CLK
*==============================================================================

.subckt blechop_clkgen VDD VSS VDIG CLK CHOP_EN CHOP_SEL BIAS_RDY PH1 PH1B PH2 PH2B HOLD HOLDB

*------------------------------------------------------------------------------
* Level shifters
*------------------------------------------------------------------------------
* Pull-downs see only VDIG - Vt, so the cross-coupled loads are long and weak.
* A small inverter on VDIG drives the second pull-down, so each input pin
* sees only gates and draws no current from its driver.

* CLK
XMLC1  clk_lsb   CLK       VSS  VSS  sg13_hv_nmos w=3u   l=0.45u ng=1  ; beats load at ss_hot, 1.08 V
XMLC2  clk_ls    clk_inv   VSS  VSS  sg13_hv_nmos w=3u   l=0.45u ng=1
XMLC5  clk_inv   CLK       VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMLC6  clk_inv   CLK       VDIG VDIG sg13_hv_pmos w=2u   l=0.45u ng=1  ; wide, VDIG is near the hv PMOS Vt
XMLC3  clk_lsb   clk_ls    VDD  VDD  sg13_hv_pmos w=0.5u l=1.5u  ng=1  ; weak load
XMLC4  clk_ls    clk_lsb   VDD  VDD  sg13_hv_pmos w=0.5u l=1.5u  ng=1

* CHOP_EN
XMLE1  en_lsb    CHOP_EN   VSS  VSS  sg13_hv_nmos w=1.5u l=0.45u ng=1
XMLE2  en_ls     en_inv    VSS  VSS  sg13_hv_nmos w=1.5u l=0.45u ng=1
XMLE5  en_inv    CHOP_EN   VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMLE6  en_inv    CHOP_EN   VDIG VDIG sg13_hv_pmos w=2u   l=0.45u ng=1
XMLE3  en_lsb    en_ls     VDD  VDD  sg13_hv_pmos w=0.5u l=3u    ng=1  ; not timed, weakest load
XMLE4  en_ls     en_lsb    VDD  VDD  sg13_hv_pmos w=0.5u l=3u    ng=1

* CHOP_SEL
XMLS1  sel_lsb   CHOP_SEL  VSS  VSS  sg13_hv_nmos w=1.5u l=0.45u ng=1
XMLS2  sel_ls    sel_inv   VSS  VSS  sg13_hv_nmos w=1.5u l=0.45u ng=1
XMLS5  sel_inv   CHOP_SEL  VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMLS6  sel_inv   CHOP_SEL  VDIG VDIG sg13_hv_pmos w=2u   l=0.45u ng=1
XMLS3  sel_lsb   sel_ls    VDD  VDD  sg13_hv_pmos w=0.5u l=3u    ng=1
XMLS4  sel_ls    sel_lsb   VDD  VDD  sg13_hv_pmos w=0.5u l=3u    ng=1

*------------------------------------------------------------------------------
* Clock and control buffers
*------------------------------------------------------------------------------
* Only the fast pull-down edge of clk_lsb is used, so every timed event starts
* from the rising edge of CLK.

* ck1, ckb1, ck2, ckb2, ck3
XMB1N  ck1       clk_lsb   VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMB1P  ck1       clk_lsb   VDD  VDD  sg13_hv_pmos w=2u   l=0.45u ng=1
XMB2N  ckb1      ck1       VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMB2P  ckb1      ck1       VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XMB3N  ck2       ckb1      VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMB3P  ck2       ckb1      VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XMB4N  ckb2      ck2       VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMB4P  ckb2      ck2       VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XMB5N  ck3       ckb2      VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMB5P  ck3       ckb2      VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1

* ready complement
XMR1N  rdyb      BIAS_RDY  VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMR1P  rdyb      BIAS_RDY  VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1

* en = not(en_lsb or rdyb), enb
* Chopping stays off until BIAS_RDY, so the chop state follows CHOP_SEL
* through both open latches from the first instant of a power-up.
XMB6N  en        en_lsb    VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMB9N  en        rdyb      VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMB6P  stack_e   en_lsb    VDD  VDD  sg13_hv_pmos w=3u   l=0.45u ng=1
XMB9P  en        rdyb      stack_e VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMB7N  enb       en        VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMB7P  enb       en        VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1

* sel
XMB8N  sel       sel_lsb   VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMB8P  sel       sel_lsb   VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1

*------------------------------------------------------------------------------
* Latch controls
*------------------------------------------------------------------------------
* With en low both latches stay transparent and the state follows CHOP_SEL,
* which gives the operating point a single solution.
* The master is held shut until ck3 falls, so on the falling clock the slave
* closes first and the toggle loop cannot race through.

* master enable, m = not((ck1 or ck3) and en)
XMC1N  mid_m     ck1       VSS  VSS  sg13_hv_nmos w=1.2u l=0.45u ng=1
XMC2N  mid_m     ck3       VSS  VSS  sg13_hv_nmos w=1.2u l=0.45u ng=1
XMC3N  m         en        mid_m VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XMC1P  stack_m   ck1       VDD  VDD  sg13_hv_pmos w=3u   l=0.45u ng=1
XMC2P  m         ck3       stack_m VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMC3P  m         en        VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XMC4N  mb        m         VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMC4P  mb        m         VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1

* slave enable, s = not(ckb1 and en)
XMC5N  mid_s     ckb1      VSS  VSS  sg13_hv_nmos w=1.2u l=0.45u ng=1
XMC6N  s         en        mid_s VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XMC5P  s         ckb1      VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XMC6P  s         en        VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XMC7N  sb        s         VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMC7P  sb        s         VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1

*------------------------------------------------------------------------------
* Chop state
*------------------------------------------------------------------------------

* next state, d = en ? qb : sel
XMD1N  d         en        qb   VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMD1P  d         enb       qb   VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XMD2N  d         enb       sel  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMD2P  d         en        sel  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1

* master latch
XMM1N  master    m         d    VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMM1P  master    mb        d    VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XMM2N  masterb   master    VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMM2P  masterb   master    VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XMM3N  masterk   masterb   VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMM3P  masterk   masterb   VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XMM4N  master    mb        masterk VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMM4P  master    m         masterk VDD sg13_hv_pmos w=1.5u l=0.45u ng=1

* slave latch, keeper fed back from qb
XMS1N  slave     s         masterb VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMS1P  slave     sb        masterb VDD sg13_hv_pmos w=1.5u l=0.45u ng=1
XMS2N  q         slave     VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMS2P  q         slave     VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XMS3N  qb        q         VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMS3P  qb        q         VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XMS4N  slave     sb        qb   VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMS4P  slave     s         qb   VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1

* state delay
* Long channels slow the chain so the old phase falls well after HOLD rises.
XMQ1N  q_dly1    q         VSS  VSS  sg13_hv_nmos w=0.5u l=3u    ng=1
XMQ1P  q_dly1    q         VDD  VDD  sg13_hv_pmos w=0.5u l=1.5u  ng=1
XMQ2N  q_dly2    q_dly1    VSS  VSS  sg13_hv_nmos w=0.5u l=3u    ng=1
XMQ2P  q_dly2    q_dly1    VDD  VDD  sg13_hv_pmos w=0.5u l=1.5u  ng=1
XMQ3N  qb_late   q_dly2    VSS  VSS  sg13_hv_nmos w=0.5u l=3u    ng=1
XMQ3P  qb_late   q_dly2    VDD  VDD  sg13_hv_pmos w=0.5u l=1.5u  ng=1
XMQ4N  q_late    qb_late   VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMQ4P  q_late    qb_late   VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1

*------------------------------------------------------------------------------
* Non-overlap
*------------------------------------------------------------------------------
* Each phase enables the other only after its own line has fallen and an
* rppd-cmim delay has run out, so the gap tracks R and C, not gate delay.

* ph1_nor = not(q_late or ph2_late)
XMN1N  ph1_nor   q_late    VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMN2N  ph1_nor   ph2_late  VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMN1P  stack_1   q_late    VDD  VDD  sg13_hv_pmos w=3u   l=0.45u ng=1
XMN2P  ph1_nor   ph2_late  stack_1 VDD sg13_hv_pmos w=3u l=0.45u ng=1

* ph2_nor = not(qb_late or ph1_late)
XMN3N  ph2_nor   qb_late   VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMN4N  ph2_nor   ph1_late  VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMN3P  stack_2   qb_late   VDD  VDD  sg13_hv_pmos w=3u   l=0.45u ng=1
XMN4P  ph2_nor   ph1_late  stack_2 VDD sg13_hv_pmos w=3u l=0.45u ng=1

* PH1 delay
XRD1   PH1       ph1_ramp  VSS  rppd w=0.5u l=100u b=0            ; 52 kOhm and 100 fF, 5 ns gap
XCD1   ph1_ramp  VSS       cap_cmim w=8u l=8u
XMD3N  ph1_dly   ph1_ramp  VSS  VSS  sg13_hv_nmos w=0.5u l=1u    ng=1  ; limits crowbar on the ramp
XMD3P  ph1_dly   ph1_ramp  VDD  VDD  sg13_hv_pmos w=1u   l=0.45u ng=1
XMD4N  ph1_late  ph1_dly   VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMD4P  ph1_late  ph1_dly   VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1

* PH2 delay
XRD2   PH2       ph2_ramp  VSS  rppd w=0.5u l=100u b=0
XCD2   ph2_ramp  VSS       cap_cmim w=8u l=8u
XMD5N  ph2_dly   ph2_ramp  VSS  VSS  sg13_hv_nmos w=0.5u l=1u    ng=1
XMD5P  ph2_dly   ph2_ramp  VDD  VDD  sg13_hv_pmos w=1u   l=0.45u ng=1
XMD6N  ph2_late  ph2_dly   VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMD6P  ph2_late  ph2_dly   VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1

*------------------------------------------------------------------------------
* Hold one-shot
*------------------------------------------------------------------------------
* The ramp charges through rppd only while CLK is high and is discharged
* directly when CLK falls, so every pulse starts from an empty capacitor.
* Ramp and pulse both start from clk_lsb, and the pulse start passes nearly
* as many gates as the detector path, so buffer delays largely cancel in the
* width.

* ramp
XMH1P  hold_top  clk_lsb   VDD  VDD  sg13_hv_pmos w=3u   l=0.45u ng=1  ; keeps Ron near 1 % of R
XRH1   hold_top  hold_ramp VSS  rppd w=0.5u l=121u b=0            ; 63 kOhm, 20 ns with the detector
XCH1   hold_ramp VSS       cap_cmim w=12u l=12u                   ; 220 fF, well above gate loads
XMH1N  hold_ramp clk_lsb   VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1

* ramp detector
* The long NMOS sets the threshold near 0.68 VDD. It sits lowest at ss_hot
* and so partly offsets the high RC there. The first stage drives only the
* second, so it switches fast on the slow ramp.
XMH2N  hold_det  hold_ramp VSS  VSS  sg13_hv_nmos w=1u   l=8u    ng=1
XMH2P  hold_det  hold_ramp VDD  VDD  sg13_hv_pmos w=2u   l=0.45u ng=1
XMH3N  hold_end  hold_det  VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XMH3P  hold_end  hold_det  VDD  VDD  sg13_hv_pmos w=1u   l=0.45u ng=1

* hold_nor = not((ckb1 or hold_end) and BIAS_RDY), high while HOLD is asserted
* HOLD stays asserted until BIAS_RDY, so the DAC dumps its cells and its code
* latch stays open to UP and DN through the power-up. It holds the code that
* was presented when BIAS_RDY rose.
XMH4N  hold_nor  ckb1      mid_h VSS  sg13_hv_nmos w=1.2u l=0.45u ng=1
XMH5N  hold_nor  hold_end  mid_h VSS  sg13_hv_nmos w=1.2u l=0.45u ng=1
XMH6N  mid_h     BIAS_RDY  VSS  VSS  sg13_hv_nmos w=1.2u l=0.45u ng=1
XMH4P  stack_h   ckb1      VDD  VDD  sg13_hv_pmos w=3u   l=0.45u ng=1
XMH5P  hold_nor  hold_end  stack_h VDD sg13_hv_pmos w=3u l=0.45u ng=1
XMH6P  hold_nor  BIAS_RDY  VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1

*------------------------------------------------------------------------------
* Output drivers
*------------------------------------------------------------------------------
* The true and complement of each line leave through one inverter each. The
* odd path runs through an always-on transmission gate that stands in for the
* extra inverter of the even path, so the edges stay aligned.

* PH1, PH1B (150 fF each)
XMO1N  ph1_pre   ph1_nor   VSS  VSS  sg13_hv_nmos w=0.8u l=0.45u ng=1
XMO1P  ph1_pre   ph1_nor   VDD  VDD  sg13_hv_pmos w=2u   l=0.45u ng=1
XMO2N  ph1_pass  VDD       ph1_nor VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  ; small, matches one inverter delay
XMO2P  ph1_pass  VSS       ph1_nor VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XMO3N  PH1       ph1_pre   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1  ; 150 fF edge near 1 ns at ss_hot
XMO3P  PH1       ph1_pre   VDD  VDD  sg13_hv_pmos w=5u   l=0.45u ng=1
XMO4N  PH1B      ph1_pass  VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1
XMO4P  PH1B      ph1_pass  VDD  VDD  sg13_hv_pmos w=5u   l=0.45u ng=1

* PH2, PH2B (150 fF each)
XMO5N  ph2_pre   ph2_nor   VSS  VSS  sg13_hv_nmos w=0.8u l=0.45u ng=1
XMO5P  ph2_pre   ph2_nor   VDD  VDD  sg13_hv_pmos w=2u   l=0.45u ng=1
XMO6N  ph2_pass  VDD       ph2_nor VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMO6P  ph2_pass  VSS       ph2_nor VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XMO7N  PH2       ph2_pre   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1
XMO7P  PH2       ph2_pre   VDD  VDD  sg13_hv_pmos w=5u   l=0.45u ng=1
XMO8N  PH2B      ph2_pass  VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1
XMO8P  PH2B      ph2_pass  VDD  VDD  sg13_hv_pmos w=5u   l=0.45u ng=1

* HOLD, HOLDB (60 fF each)
XMO9N  hold_pre  hold_nor  VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMO9P  hold_pre  hold_nor  VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XMOAN  hold_pass VDD       hold_nor VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMOAP  hold_pass VSS       hold_nor VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
XMOBN  HOLD      hold_pre  VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XMOBP  HOLD      hold_pre  VDD  VDD  sg13_hv_pmos w=2.5u l=0.45u ng=1
XMOCN  HOLDB     hold_pass VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XMOCP  HOLDB     hold_pass VDD  VDD  sg13_hv_pmos w=2.5u l=0.45u ng=1

*------------------------------------------------------------------------------
* Estimated wire loads
*------------------------------------------------------------------------------
CW1    clk_lsb   VSS  3f
CW2    ck1       VSS  10f
CW3    ckb1      VSS  10f
CW4    en        VSS  8f
CW5    enb       VSS  5f
CW6    sel       VSS  3f
CW7    m         VSS  5f
CW8    mb        VSS  5f
CW9    s         VSS  5f
CW10   sb        VSS  5f
CW11   q         VSS  3f
CW12   qb        VSS  5f
CW13   ph1_nor   VSS  3f
CW14   ph2_nor   VSS  3f
CW15   ph1_late  VSS  3f
CW16   ph2_late  VSS  3f
CW17   hold_ramp VSS  3f
CW18   hold_nor  VSS  3f
CW19   hold_det  VSS  2f
CW20   hold_end  VSS  2f
CW21   q_late    VSS  3f
CW22   qb_late   VSS  3f
CW23   clk_inv   VSS  2f
CW24   ph1_ramp  VSS  3f
CW25   ph2_ramp  VSS  3f
CW26   PH1       VSS  10f
CW27   PH1B      VSS  10f
CW28   PH2       VSS  10f
CW29   PH2B      VSS  10f
CW30   HOLD      VSS  5f
CW31   HOLDB     VSS  5f

.ends blechop_clkgen
