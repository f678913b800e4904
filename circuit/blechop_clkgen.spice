*==============================================================================
* blechop_clkgen.spice
* Chopper phases and DAC hold pulse from CLK
*==============================================================================

.subckt blechop_clkgen VDD VSS VDIG CLK CHOP_EN CHOP_SEL BIAS_RDY PH1 PH1B PH2 PH2B HOLD HOLDB

*------------------------------------------------------------------------------
* Level shifters
*------------------------------------------------------------------------------
* Each weak load is a short switch in series with a long device whose gate is
* on VSS, so a falling output cannot drag the other output below VSS through a
* large gate-drain capacitance. The NMOS keepers hold the low output, and the
* cascode on VDD takes the input's rising edge on its own source. A small
* inverter on VDIG drives the second pull-down, so each pin sees only gates.
* A pull-down with its gate on VDIG and its source on the pin stopped every
* ff_cold power-up at its first time point (trouble with node clk).
* The pin inverters are 1.2 V devices, as VDIG is their own supply. With hv
* devices, VDIG sat near the PMOS threshold when cold, and the CLK shifter
* took 1.7 us to settle after the supply step at ff_cold.

* CLK, only the falling edge of clk_lsb is timed
XMLC1  clk_c     CLK       VSS     VSS  sg13_hv_nmos w=4u   l=0.45u ng=1
XMLC2  clk_lsb   VDD       clk_c   VSS  sg13_hv_nmos w=4u   l=0.45u ng=1
XMLC3  clk_ls    VDD       clk_d   VSS  sg13_hv_nmos w=4u   l=0.45u ng=1
XMLCA  clk_d     clk_inv   VSS     VSS  sg13_hv_nmos w=4u   l=0.45u ng=1
XMLCB  clk_inv   CLK       VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMLCD  clk_inv   CLK       VDIG    VDIG sg13_lv_pmos w=1u   l=0.13u ng=1
XMLC4  clk_lsb   clk_ls    clk_la  VDD  sg13_hv_pmos w=0.3u l=0.45u ng=1
XMLC5  clk_la    VSS       VDD     VDD  sg13_hv_pmos w=0.5u l=3u    ng=1
XMLC6  clk_ls    clk_lsb   clk_lb  VDD  sg13_hv_pmos w=0.3u l=0.45u ng=1
XMLC7  clk_lb    VSS       VDD     VDD  sg13_hv_pmos w=0.5u l=3u    ng=1
XMLC8  clk_lsb   clk_ls    VSS     VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XMLC9  clk_ls    clk_lsb   VSS     VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1

* CHOP_EN
XMLE1  en_c      CHOP_EN   VSS     VSS  sg13_hv_nmos w=2u   l=0.45u ng=1
XMLE2  en_lsb    VDD       en_c    VSS  sg13_hv_nmos w=2u   l=0.45u ng=1
XMLE3  en_ls     VDD       en_d    VSS  sg13_hv_nmos w=2u   l=0.45u ng=1
XMLEA  en_d      en_inv    VSS     VSS  sg13_hv_nmos w=2u   l=0.45u ng=1
XMLEB  en_inv    CHOP_EN   VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMLED  en_inv    CHOP_EN   VDIG    VDIG sg13_lv_pmos w=1u   l=0.13u ng=1
XMLE4  en_lsb    en_ls     en_la   VDD  sg13_hv_pmos w=0.3u l=0.45u ng=1
XMLE5  en_la     VSS       VDD     VDD  sg13_hv_pmos w=0.5u l=3u    ng=1
XMLE6  en_ls     en_lsb    en_lb   VDD  sg13_hv_pmos w=0.3u l=0.45u ng=1
XMLE7  en_lb     VSS       VDD     VDD  sg13_hv_pmos w=0.5u l=3u    ng=1
XMLE8  en_lsb    en_ls     VSS     VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XMLE9  en_ls     en_lsb    VSS     VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1

* CHOP_SEL
XMLS1  sel_c     CHOP_SEL  VSS     VSS  sg13_hv_nmos w=2u   l=0.45u ng=1
XMLS2  sel_lsb   VDD       sel_c   VSS  sg13_hv_nmos w=2u   l=0.45u ng=1
XMLS3  sel_ls    VDD       sel_d   VSS  sg13_hv_nmos w=2u   l=0.45u ng=1
XMLSA  sel_d     sel_inv   VSS     VSS  sg13_hv_nmos w=2u   l=0.45u ng=1
XMLSB  sel_inv   CHOP_SEL  VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMLSD  sel_inv   CHOP_SEL  VDIG    VDIG sg13_lv_pmos w=1u   l=0.13u ng=1
XMLS4  sel_lsb   sel_ls    sel_la  VDD  sg13_hv_pmos w=0.3u l=0.45u ng=1
XMLS5  sel_la    VSS       VDD     VDD  sg13_hv_pmos w=0.5u l=3u    ng=1
XMLS6  sel_ls    sel_lsb   sel_lb  VDD  sg13_hv_pmos w=0.3u l=0.45u ng=1
XMLS7  sel_lb    VSS       VDD     VDD  sg13_hv_pmos w=0.5u l=3u    ng=1
XMLS8  sel_lsb   sel_ls    VSS     VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1
XMLS9  sel_ls    sel_lsb   VSS     VSS  sg13_hv_nmos w=0.5u l=0.45u ng=1

*------------------------------------------------------------------------------
* Clock and control buffers
*------------------------------------------------------------------------------

* ck1, ckb1, ck2, ckb2, ck3
XMB1N  ck1       clk_lsb   VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMB1P  ck1       clk_lsb   VDD  VDD  sg13_hv_pmos w=2u   l=0.45u ng=1
XMB2N  ckb1      ck1       VSS  VSS  sg13_hv_nmos w=0.8u l=0.45u ng=1
XMB2P  ckb1      ck1       VDD  VDD  sg13_hv_pmos w=2u   l=0.45u ng=1
XMB3N  ck2       ckb1      VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMB3P  ck2       ckb1      VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XMB4N  ckb2      ck2       VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XMB4P  ckb2      ck2       VDD  VDD  sg13_hv_pmos w=2.5u l=0.45u ng=1
XMB5N  ck3       ckb2      VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XMB5P  ck3       ckb2      VDD  VDD  sg13_hv_pmos w=2.5u l=0.45u ng=1

* ramp switch and comparator enable, low while CLK is high
XMB0N  hold_go   ck1       VSS  VSS  sg13_hv_nmos w=3u   l=0.45u ng=1
XMB0P  hold_go   ck1       VDD  VDD  sg13_hv_pmos w=8u   l=0.45u ng=1

* ready complement
XMR1N  rdyb      BIAS_RDY  VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMR1P  rdyb      BIAS_RDY  VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1

* en = not(en_lsb or rdyb), enb
* Chopping stays off until BIAS_RDY, so the chop state follows CHOP_SEL
* through both open latches from the first instant of a power-up.
XMB6N  en        en_lsb    VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMB9N  en        rdyb      VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMB6P  stack_e   en_lsb    VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XMB9P  en        rdyb      stack_e VDD sg13_hv_pmos w=1.5u l=0.45u ng=1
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
XMC1N  m         ck1       mid_m VSS sg13_hv_nmos w=2u   l=0.45u ng=1
XMC2N  m         ck3       mid_m VSS sg13_hv_nmos w=2u   l=0.45u ng=1
XMC3N  mid_m     en        VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1
XMC1P  stack_m   ck1       VDD  VDD  sg13_hv_pmos w=1.2u l=0.45u ng=1  ; small overlap, kicks stack_m less
XMC2P  m         ck3       stack_m VDD sg13_hv_pmos w=1.2u l=0.45u ng=1
XMC3P  m         en        VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XMC4N  mb        m         VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMC4P  mb        m         VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1

* slave enable, s = not(ckb1 and en)
XMC5N  mid_s     en        VSS  VSS  sg13_hv_nmos w=1.2u l=0.45u ng=1
XMC6N  s         ckb1      mid_s VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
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

* state delay, the old phase falls after HOLD rises
XMQ1N  q_drv     q         VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMQ1P  q_drv     q         VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XRQ1   q_drv     q_ramp    VSS  rppd w=0.5u l=20u b=0              ; 11 kOhm
XCQ1   q_ramp    VSS       cap_cmim w=11u l=11u                    ; 190 fF
XMQ2N  q_sense   q_ramp    VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMQ2P  q_sense   q_ramp    VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XMQ3N  qb_late   q_sense   VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMQ3P  qb_late   q_sense   VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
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
XMN1P  stack_1   q_late    VDD  VDD  sg13_hv_pmos w=2u   l=0.45u ng=1
XMN2P  ph1_nor   ph2_late  stack_1 VDD sg13_hv_pmos w=2u l=0.45u ng=1

* ph2_nor = not(qb_late or ph1_late)
XMN3N  ph2_nor   qb_late   VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMN4N  ph2_nor   ph1_late  VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMN3P  stack_2   qb_late   VDD  VDD  sg13_hv_pmos w=2u   l=0.45u ng=1
XMN4P  ph2_nor   ph1_late  stack_2 VDD sg13_hv_pmos w=2u l=0.45u ng=1

* PH1 delay
XRD1   PH1       ph1_ramp  VSS  rppd w=0.5u l=50u b=0              ; 26 kOhm
XCD1   ph1_ramp  VSS       cap_cmim w=11u l=11u                    ; 190 fF, 5 ns gap
XMD3N  ph1_dly   ph1_ramp  VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMD3P  ph1_dly   ph1_ramp  VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XMD4N  ph1_late  ph1_dly   VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMD4P  ph1_late  ph1_dly   VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1

* PH2 delay
XRD2   PH2       ph2_ramp  VSS  rppd w=0.5u l=50u b=0
XCD2   ph2_ramp  VSS       cap_cmim w=11u l=11u
XMD5N  ph2_dly   ph2_ramp  VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMD5P  ph2_dly   ph2_ramp  VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1
XMD6N  ph2_late  ph2_dly   VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
XMD6P  ph2_late  ph2_dly   VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1

*------------------------------------------------------------------------------
* Hold one-shot
*------------------------------------------------------------------------------
* The ramp charges through rppd only while CLK is high and is emptied when CLK
* falls. A comparator ends the pulse when the ramp passes 0.4 VDD from a
* divider of matched rppd, so the width is 0.51 RC at any supply. The pulse
* starts from ckb2, two inverters behind the ramp, because their delay grows
* at the slow corners as the comparator's does and cancels it in the width.

* ramp
XMH1P  hold_top  hold_go   VDD  VDD  sg13_hv_pmos w=12u  l=0.45u ng=1  ; Ron under 1 % of R
XMH0N  hold_top  hold_go   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1
XRH1   hold_top  hold_ramp VSS  rppd w=1u   l=74.5u b=0             ; 19.5 kOhm
XCH1   hold_ramp VSS       cap_cmim w=35u l=35u                    ; 1.9 pF, large against node load
XMH1N  hold_ramp hold_go   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1

* 0.4 VDD, two of five matched units
XRH2   VDD       hold_rt1  VSS  rppd w=0.5u l=150u b=0             ; 78 kOhm each
XRH3   hold_rt1  hold_rt2  VSS  rppd w=0.5u l=150u b=0
XRH4   hold_rt2  hold_ref  VSS  rppd w=0.5u l=150u b=0
XRH5   hold_ref  hold_rb1  VSS  rppd w=0.5u l=150u b=0
XRH6   hold_rb1  VSS       VSS  rppd w=0.5u l=150u b=0
XCH2   hold_ref  VSS       cap_cmim w=14u l=14u                    ; holds off the comparator's kick

* comparator bias, about 20 uA
XMH2P  hold_bias hold_bias VDD  VDD  sg13_hv_pmos w=4u   l=1u    ng=1
XRH7   hold_bias VSS       VSS  rppd w=0.5u l=200u b=0             ; 105 kOhm

* comparator, hold_det rises as the ramp passes hold_ref
* The tail runs at sixteen times the bias and only while CLK is high, so that
* 10 fF on any comparator node is small against the charge it swings.
XMHSP  hold_src  hold_go   VDD  VDD  sg13_hv_pmos w=32u  l=0.45u ng=1
XMH3P  hold_tail hold_bias hold_src VDD sg13_hv_pmos w=64u l=1u  ng=1  ; 320 uA
XMH4P  hold_dm   hold_ramp hold_tail VDD sg13_hv_pmos w=32u l=0.45u ng=1  ; wide, headroom at 2.7 V
XMH5P  hold_det  hold_ref  hold_tail VDD sg13_hv_pmos w=32u l=0.45u ng=1
XMH4N  hold_dm   hold_dm   VSS  VSS  sg13_hv_nmos w=8u   l=1u    ng=1
XMH5N  hold_det  hold_dm   VSS  VSS  sg13_hv_nmos w=8u   l=1u    ng=1
XMHDN  hold_det  hold_go   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1
XMHMN  hold_dm   hold_go   VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1

* hold_det reaches only the tail voltage, so the first inverter has a low threshold
XMH6N  hold_endb hold_det  VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1
XMH6P  hold_endb hold_det  VDD  VDD  sg13_hv_pmos w=0.8u l=0.45u ng=1
XMH7N  hold_end  hold_endb VSS  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XMH7P  hold_end  hold_endb VDD  VDD  sg13_hv_pmos w=3u   l=0.45u ng=1

* hold_nor = not((ckb1 or hold_end) and BIAS_RDY), high while HOLD is asserted
* HOLD stays asserted until BIAS_RDY, so the DAC dumps its cells and its code
* latch stays open to UP and DN through the power-up. It holds the code that
* was presented when BIAS_RDY rose.
XMH8N  hold_nor  ckb2      mid_h VSS  sg13_hv_nmos w=1.2u l=0.45u ng=1
XMH9N  hold_nor  hold_end  mid_h VSS  sg13_hv_nmos w=1.2u l=0.45u ng=1
XMHAN  mid_h     BIAS_RDY  VSS  VSS  sg13_hv_nmos w=1.2u l=0.45u ng=1
XMH8P  stack_h   hold_end  VDD  VDD  sg13_hv_pmos w=2u   l=0.45u ng=1
XMH9P  hold_nor  ckb2      stack_h VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMHAP  hold_nor  BIAS_RDY  VDD  VDD  sg13_hv_pmos w=1.5u l=0.45u ng=1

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
* level shifters, 2 fF a node
CW1    clk_c     VSS  2f
CW2    clk_lsb   VSS  3f
CW3    clk_ls    VSS  2f
CW4    clk_la    VSS  1f
CW5    clk_lb    VSS  1f
CW6    en_c      VSS  2f
CW7    en_lsb    VSS  2f
CW8    en_ls     VSS  2f
CW9    en_la     VSS  1f
CW10   en_lb     VSS  1f
CW11   sel_c     VSS  2f
CW12   sel_lsb   VSS  2f
CW13   sel_ls    VSS  2f
CW14   sel_la    VSS  1f
CW15   sel_lb    VSS  1f
CW84   clk_d     VSS  2f
CW85   clk_inv   VSS  2f
CW86   en_d      VSS  2f
CW87   en_inv    VSS  2f
CW88   sel_d     VSS  2f
CW89   sel_inv   VSS  2f

* clock and control lines, 3 to 10 fF
CW16   ck1       VSS  10f
CW17   ckb1      VSS  10f
CW18   ck2       VSS  3f
CW19   ckb2      VSS  3f
CW20   ck3       VSS  5f
CW21   hold_go   VSS  5f
CW22   rdyb      VSS  3f
CW23   en        VSS  8f
CW24   enb       VSS  5f
CW25   stack_e   VSS  1f
CW26   sel       VSS  3f

* latch controls and chop state, 2 to 5 fF
CW27   m         VSS  5f
CW28   mb        VSS  5f
CW29   mid_m     VSS  2f
CW30   stack_m   VSS  2f
CW31   s         VSS  5f
CW32   sb        VSS  5f
CW33   mid_s     VSS  2f
CW34   d         VSS  3f
CW35   master    VSS  3f
CW36   masterb   VSS  3f
CW37   masterk   VSS  2f
CW38   slave     VSS  3f
CW39   q         VSS  3f
CW40   qb        VSS  5f
CW41   q_drv     VSS  2f
CW42   q_ramp    VSS  3f
CW43   q_sense   VSS  2f
CW44   qb_late   VSS  3f
CW45   q_late    VSS  3f

* non-overlap, 2 to 3 fF
CW46   ph1_nor   VSS  3f
CW47   ph2_nor   VSS  3f
CW48   stack_1   VSS  2f
CW49   stack_2   VSS  2f
CW50   ph1_ramp  VSS  3f
CW51   ph2_ramp  VSS  3f
CW52   ph1_dly   VSS  2f
CW53   ph2_dly   VSS  2f
CW54   ph1_late  VSS  3f
CW55   ph2_late  VSS  3f

* hold one-shot, 2 to 5 fF
CW56   hold_top  VSS  3f
CW57   hold_ramp VSS  5f
CW58   hold_rt1  VSS  2f
CW59   hold_rt2  VSS  2f
CW60   hold_ref  VSS  3f
CW61   hold_rb1  VSS  2f
CW62   hold_bias VSS  3f
CW63   hold_tail VSS  3f
CW64   hold_dm   VSS  2f
CW65   hold_det  VSS  2f
CW66   hold_endb VSS  2f
CW67   hold_end  VSS  3f
CW68   hold_nor  VSS  3f
CW69   mid_h     VSS  2f
CW70   stack_h   VSS  2f
CW83   hold_src  VSS  3f

* output drivers, 3 to 10 fF
CW71   ph1_pre   VSS  3f
CW72   ph1_pass  VSS  3f
CW73   ph2_pre   VSS  3f
CW74   ph2_pass  VSS  3f
CW75   hold_pre  VSS  3f
CW76   hold_pass VSS  3f
CW77   PH1       VSS  10f
CW78   PH1B      VSS  10f
CW79   PH2       VSS  10f
CW80   PH2B      VSS  10f
CW81   HOLD      VSS  5f
CW82   HOLDB     VSS  5f

.ends blechop_clkgen
