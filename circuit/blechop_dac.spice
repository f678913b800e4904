*==============================================================================
* blechop_dac.spice
* Three-level cascoded current DAC with code latch
*==============================================================================

.subckt blechop_dac VDD VSS VDIG UP DN HOLD HOLDB IB_DAC VDUMP BIAS_RDY SUMP SUMN

*------------------------------------------------------------------------------
* Reference chain
*------------------------------------------------------------------------------
* The IB_DAC diode and the NMOS reference are copies of the cells and carry
* the full 30 uA. A third of that left each line's settling, charged through
* the bypass, longer than the ready delay at ss_hot.
XMDP    IB_DAC  IB_DAC  VDD   VDD  sg13_hv_pmos w=120u l=14u ng=4
XMPM    pdm     IB_DAC  VDD   VDD  sg13_hv_pmos w=120u l=14u ng=4

* XMPM is cascoded like the PMOS cells. Left with the supply across it, it
* moved ndr by 1 mV from 2.5 to 3.6 V after the gate lines were released.
XMPMC   ndr     vcp     pdm   VDD  sg13_hv_pmos w=48u l=1u  ng=4

* NMOS reference with its own cascode, so its drain sits where the cells sit
XMDNC   ndr     vcn     ndn   VSS  sg13_hv_nmos w=24u l=1u  ng=4
XMDN    ndn     ndr     VSS   VSS  sg13_hv_nmos w=70u l=23u ng=4

* Cascode gate lines, 5 uA each. vcp is mirrored from vcn, not from ndr,
* because ndr now hangs on the vcp cascode and the loop could rest at zero.
XMPCN   vcn     IB_DAC  VDD   VDD  sg13_hv_pmos w=20u l=14u ng=2
XMBN    vcn     vcn     VSS   VSS  sg13_hv_nmos w=1u  l=6u
XMNCP   vcp     vcn     VSS   VSS  sg13_hv_nmos w=1u  l=6u
XMBP    vcp     vcp     VDD   VDD  sg13_hv_pmos w=2u  l=5u

XCVCN   vcn     VSS     cap_cmim w=30u l=30u
XCVCP   vcp     VDD     cap_cmim w=30u l=30u

*------------------------------------------------------------------------------
* Gate-line filters
*------------------------------------------------------------------------------
* Each line is fed through one long subthreshold PMOS into 30 pF. Its gate
* comes from the replica bias below (vgn, vgp), which sets 30 to 100 pS and a
* corner of 0.15 to 0.5 Hz over process, supply and temperature. The filter's
* own noise in the band scales with corner over capacitance. A
* diode-connected pair gives 1e13 Ohm and more, which no operating point
* resolves. The bypass switches short the device until BIAS_RDY. Their PMOS
* sit in wells tied to the reference side, because with the body at VDD the
* PMOS line's switch was nearly off at ss, -40 C, 2.7 V and its last
* millivolts took several microseconds. The drain junction of XMSBN leaks
* about 20 fA at 105 C, which holds the NMOS line about 0.4 mV below ndr at
* DC.
XMRP    vbp     vgp     IB_DAC  IB_DAC  sg13_hv_pmos w=0.3u l=200u
XMSBP   IB_DAC  BIAS_RDY  vbp   IB_DAC  sg13_hv_pmos w=4u l=0.45u
XCBP1   vbp     VDD     cap_cmim w=100u l=100u
XCBP2   vbp     VDD     cap_cmim w=100u l=100u

XMRN    vbn     vgn     ndr     ndr     sg13_hv_pmos w=0.3u l=200u
XMSBN   ndr     rdyb    vbn     VSS     sg13_hv_nmos w=2u l=0.45u
XMSBQ   ndr     BIAS_RDY  vbn   ndr     sg13_hv_pmos w=4u l=0.45u
XCBN1   vbn     VSS     cap_cmim w=100u l=100u
XCBN2   vbn     VSS     cap_cmim w=100u l=100u

XMRDP   rdyb    BIAS_RDY  VDD   VDD     sg13_hv_pmos w=1u l=0.45u
XMRDN   rdyb    BIAS_RDY  VSS   VSS     sg13_hv_nmos w=1u l=0.45u

*------------------------------------------------------------------------------
* Gate-line filter bias
*------------------------------------------------------------------------------
* A diode replica of each pseudo-resistor, on the same source and well,
* carries 50 to 85 nA from a narrow copy of the NMOS reference. At zero
* drain-source voltage the pseudo-resistor conducts its forward current over
* kT/q, and that current is the replica's scaled by the size ratio, so the
* threshold and most of the temperature drop out. The replica fingers are
* 0.3 um wide like the pseudo-resistor, because 1 um fingers tracked it only
* within a factor of three. The replica is short so that its node slews at
* tens of nA. A 2 um replica at 7 nA, of the same density, was still far
* from its current at the end of the 40 us power-up.
XMTN    vgn     vgn     ndr     ndr     sg13_hv_pmos w=40.5u l=1u  ng=135
XMKN    vgn     ndr     VSS     VSS     sg13_hv_nmos w=0.3u  l=36u

XMTP    vgp     vgp     IB_DAC  IB_DAC  sg13_hv_pmos w=40.5u l=1u  ng=135
XMKP    vgp     ndr     VSS     VSS     sg13_hv_nmos w=0.3u  l=36u

*------------------------------------------------------------------------------
* Current cells, 30 uA
*------------------------------------------------------------------------------
* About 1600 um2 a cell for flicker noise, overdrive below 0.5 V at tt

* P side, NMOS cell
XMNP    nxp     vbn     VSS   VSS  sg13_hv_nmos w=70u l=23u ng=4
XMNPC   ncp     vcn     nxp   VSS  sg13_hv_nmos w=24u l=1u  ng=4
XMNPO   SUMP    snp_o   ncp   VSS  sg13_hv_nmos w=4u  l=0.45u
XMNPD   VDUMP   snp_d   ncp   VSS  sg13_hv_nmos w=4u  l=0.45u

* N side, NMOS cell
XMNN    nxn     vbn     VSS   VSS  sg13_hv_nmos w=70u l=23u ng=4
XMNNC   ncn     vcn     nxn   VSS  sg13_hv_nmos w=24u l=1u  ng=4
XMNNO   SUMN    snn_o   ncn   VSS  sg13_hv_nmos w=4u  l=0.45u
XMNND   VDUMP   snn_d   ncn   VSS  sg13_hv_nmos w=4u  l=0.45u

* P side, PMOS cell
XMPP    pxp     vbp     VDD   VDD  sg13_hv_pmos w=120u l=14u ng=4
XMPPC   pcp     vcp     pxp   VDD  sg13_hv_pmos w=48u  l=1u  ng=4
XMPPO   SUMP    spp_o   pcp   VDD  sg13_hv_pmos w=10u  l=0.45u
XMPPD   VDUMP   spp_d   pcp   VDD  sg13_hv_pmos w=10u  l=0.45u

* N side, PMOS cell
XMPN    pxn     vbp     VDD   VDD  sg13_hv_pmos w=120u l=14u ng=4
XMPNC   pcn     vcp     pxn   VDD  sg13_hv_pmos w=48u  l=1u  ng=4
XMPNO   SUMN    spn_o   pcn   VDD  sg13_hv_pmos w=10u  l=0.45u
XMPND   VDUMP   spn_d   pcn   VDD  sg13_hv_pmos w=10u  l=0.45u

*------------------------------------------------------------------------------
* Level shifters
*------------------------------------------------------------------------------
* A small inverter of 1.2 V devices on VDIG drives the cascoded second
* pull-down, so each pin sees only gates. A pull-down with its source on the
* pin stopped the startup bench at tt once HOLD held the latch open through
* the power-up.
* Every node here must stay within the rails at 3.6 V. Each weak load is a
* short switch in series with a long device whose gate is tied to VSS, so a
* falling output no longer drags the other output down through a large
* gate-drain capacitance (0.4 V below VSS with 0.5u/3u loads). The NMOS
* keepers hold the low output while the input device sheds its channel
* charge, and the cascode on VDD takes the input's rising edge on its own
* source.
XLUN1   up_c    UP      VSS   VSS  sg13_hv_nmos w=4u   l=0.45u
XLUC1   up_a    VDD     up_c  VSS  sg13_hv_nmos w=4u   l=0.45u
XLUN2   up_b    VDD     up_e  VSS  sg13_hv_nmos w=4u   l=0.45u
XLUN3   up_e    up_inv  VSS   VSS  sg13_hv_nmos w=4u   l=0.45u
XLUIN3  up_inv  UP      VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XLUIP3  up_inv  UP      VDIG  VDIG sg13_lv_pmos w=1u   l=0.13u
XLUP1   up_a    up_b    up_la VDD  sg13_hv_pmos w=0.3u l=0.45u
XLUL1   up_la   VSS     VDD   VDD  sg13_hv_pmos w=0.5u l=3u
XLUP2   up_b    up_a    up_lb VDD  sg13_hv_pmos w=0.3u l=0.45u
XLUL2   up_lb   VSS     VDD   VDD  sg13_hv_pmos w=0.5u l=3u
XLUK1   up_a    up_b    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u
XLUK2   up_b    up_a    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u
XLUIP   up_d    up_a    VDD   VDD  sg13_hv_pmos w=1u   l=0.45u
XLUIN   up_d    up_a    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u

XLDN1   dn_c    DN      VSS   VSS  sg13_hv_nmos w=4u   l=0.45u
XLDC1   dn_a    VDD     dn_c  VSS  sg13_hv_nmos w=4u   l=0.45u
XLDN2   dn_b    VDD     dn_e  VSS  sg13_hv_nmos w=4u   l=0.45u
XLDN3   dn_e    dn_inv  VSS   VSS  sg13_hv_nmos w=4u   l=0.45u
XLDIN3  dn_inv  DN      VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
XLDIP3  dn_inv  DN      VDIG  VDIG sg13_lv_pmos w=1u   l=0.13u
XLDP1   dn_a    dn_b    dn_la VDD  sg13_hv_pmos w=0.3u l=0.45u
XLDL1   dn_la   VSS     VDD   VDD  sg13_hv_pmos w=0.5u l=3u
XLDP2   dn_b    dn_a    dn_lb VDD  sg13_hv_pmos w=0.3u l=0.45u
XLDL2   dn_lb   VSS     VDD   VDD  sg13_hv_pmos w=0.5u l=3u
XLDK1   dn_a    dn_b    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u
XLDK2   dn_b    dn_a    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u
XLDIP   dn_d    dn_a    VDD   VDD  sg13_hv_pmos w=1u   l=0.45u
XLDIN   dn_d    dn_a    VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u

*------------------------------------------------------------------------------
* Code latch
*------------------------------------------------------------------------------
* Transparent while HOLD is high, holding while it is low. Storage nodes are
* up_q, up_qb, dn_q and dn_qb. With HOLD low the loop is bistable, so static
* benches must set these nodes with .nodeset. The first inverter is wide, so
* its gate takes the channel charge of the input gates when HOLD falls
* (0.13 V below VSS on a lighter up_q). The decode's gates hang on the
* buffers, not on the storage nodes.
XKUN1   up_d    HOLD    up_q   VSS  sg13_hv_nmos w=1u l=0.45u
XKUP1   up_d    HOLDB   up_q   VDD  sg13_hv_pmos w=1u l=0.45u
XKUIP   up_qb   up_q    VDD    VDD  sg13_hv_pmos w=4u l=0.45u
XKUIN   up_qb   up_q    VSS    VSS  sg13_hv_nmos w=2u l=0.45u
XKUFP   up_fb   up_qb   VDD    VDD  sg13_hv_pmos w=0.5u l=0.45u
XKUFN   up_fb   up_qb   VSS    VSS  sg13_hv_nmos w=0.5u l=0.45u
XKUN2   up_fb   HOLDB   up_q   VSS  sg13_hv_nmos w=0.5u l=0.45u
XKUP2   up_fb   HOLD    up_q   VDD  sg13_hv_pmos w=0.5u l=0.45u
XKUBP   up_buf  up_qb   VDD    VDD  sg13_hv_pmos w=2u l=0.45u
XKUBN   up_buf  up_qb   VSS    VSS  sg13_hv_nmos w=1u l=0.45u

XKDN1   dn_d    HOLD    dn_q   VSS  sg13_hv_nmos w=1u l=0.45u
XKDP1   dn_d    HOLDB   dn_q   VDD  sg13_hv_pmos w=1u l=0.45u
XKDIP   dn_qb   dn_q    VDD    VDD  sg13_hv_pmos w=4u l=0.45u
XKDIN   dn_qb   dn_q    VSS    VSS  sg13_hv_nmos w=2u l=0.45u
XKDFP   dn_fb   dn_qb   VDD    VDD  sg13_hv_pmos w=0.5u l=0.45u
XKDFN   dn_fb   dn_qb   VSS    VSS  sg13_hv_nmos w=0.5u l=0.45u
XKDN2   dn_fb   HOLDB   dn_q   VSS  sg13_hv_nmos w=0.5u l=0.45u
XKDP2   dn_fb   HOLD    dn_q   VDD  sg13_hv_pmos w=0.5u l=0.45u
XKDBP   dn_buf  dn_qb   VDD    VDD  sg13_hv_pmos w=2u l=0.45u
XKDBN   dn_buf  dn_qb   VSS    VSS  sg13_hv_nmos w=1u l=0.45u

*------------------------------------------------------------------------------
* Decode
*------------------------------------------------------------------------------
* plus = UP and not DN, minus = DN and not UP, both forced low while HOLD is
* high. Every node is driven in every state. A series PMOS stack left its
* inner nodes floating while the latch changed, and channel charge pushed them
* 0.4 V past VDD and 0.7 V below VSS.

* up and not dn: a transmission gate passes dn_qb while up_q is high
XDPT1   dn_qb   up_buf  plus_data   VSS  sg13_hv_nmos w=1u l=0.45u
XDPT2   dn_qb   up_qb   plus_data   VDD  sg13_hv_pmos w=1u l=0.45u
XDPD    plus_data  up_qb  VSS       VSS  sg13_hv_nmos w=1u l=0.45u
XDPAP   plus_datab plus_data VDD    VDD  sg13_hv_pmos w=1u l=0.45u
XDPAN   plus_datab plus_data VSS    VSS  sg13_hv_nmos w=0.5u l=0.45u
XDPBP   plus_drive plus_datab VDD   VDD  sg13_hv_pmos w=4u l=0.45u
XDPBN   plus_drive plus_datab VSS   VSS  sg13_hv_nmos w=1u l=0.45u

* HOLD gates, sized as the hold timing bench loads the HOLD line
XDPP3   plus    HOLD    plus_drive  VDD  sg13_hv_pmos w=3u l=0.45u
XDPN2   plus    plus_datab VSS      VSS  sg13_hv_nmos w=1u l=0.45u
XDPN3   plus    HOLD    VSS    VSS  sg13_hv_nmos w=1u l=0.45u

* dn and not up
XDMT1   up_qb   dn_buf  minus_data  VSS  sg13_hv_nmos w=1u l=0.45u
XDMT2   up_qb   dn_qb   minus_data  VDD  sg13_hv_pmos w=1u l=0.45u
XDMD    minus_data dn_qb  VSS       VSS  sg13_hv_nmos w=1u l=0.45u
XDMAP   minus_datab minus_data VDD  VDD  sg13_hv_pmos w=1u l=0.45u
XDMAN   minus_datab minus_data VSS  VSS  sg13_hv_nmos w=0.5u l=0.45u
XDMBP   minus_drive minus_datab VDD VDD  sg13_hv_pmos w=4u l=0.45u
XDMBN   minus_drive minus_datab VSS VSS  sg13_hv_nmos w=1u l=0.45u

XDMP3   minus   HOLD    minus_drive VDD  sg13_hv_pmos w=3u l=0.45u
XDMN2   minus   minus_datab VSS     VSS  sg13_hv_nmos w=1u l=0.45u
XDMN3   minus   HOLD    VSS    VSS  sg13_hv_nmos w=1u l=0.45u

* plusb and minusb rise through 1u, because a faster edge kicked the
* summing switch gates past VDD as their 3u drivers turned off
XDPIP   plusb   plus    VDD    VDD  sg13_hv_pmos w=1u l=0.45u
XDPIN   plusb   plus    VSS    VSS  sg13_hv_nmos w=1u l=0.45u
XDMIP   minusb  minus   VDD    VDD  sg13_hv_pmos w=1u l=0.45u
XDMIN   minusb  minus   VSS    VSS  sg13_hv_nmos w=1u l=0.45u

*------------------------------------------------------------------------------
* Switch drivers
*------------------------------------------------------------------------------
* Each switch gate turns on fast and off slowly, so the summing and dump
* switches of a cell overlap at every transition and the cascode drain never
* floats. The slow side is a short switch in series with a long device whose
* gate is tied to the rail. A long device with a moving gate dumped its
* channel charge into the switch gate, 0.25 V past the rail.

* NMOS switches, fast rise
XWA1    snp_o   plusb   VDD    VDD  sg13_hv_pmos w=3u   l=0.45u
XWA2    snp_o   plusb   wa     VSS  sg13_hv_nmos w=0.3u l=0.45u
XWA3    wa      VDD     VSS    VSS  sg13_hv_nmos w=0.5u l=4u
XWB1    snp_d   plus    VDD    VDD  sg13_hv_pmos w=4u   l=0.45u
XWB2    snp_d   plus    wb     VSS  sg13_hv_nmos w=0.3u l=0.45u
XWB3    wb      VDD     VSS    VSS  sg13_hv_nmos w=0.5u l=4u
XWC1    snn_o   minusb  VDD    VDD  sg13_hv_pmos w=3u   l=0.45u
XWC2    snn_o   minusb  wc     VSS  sg13_hv_nmos w=0.3u l=0.45u
XWC3    wc      VDD     VSS    VSS  sg13_hv_nmos w=0.5u l=4u
XWD1    snn_d   minus   VDD    VDD  sg13_hv_pmos w=4u   l=0.45u
XWD2    snn_d   minus   wd     VSS  sg13_hv_nmos w=0.3u l=0.45u
XWD3    wd      VDD     VSS    VSS  sg13_hv_nmos w=0.5u l=4u

* PMOS switches, fast fall
XWE1    spp_o   minus   we     VDD  sg13_hv_pmos w=0.3u l=0.45u
XWE3    we      VSS     VDD    VDD  sg13_hv_pmos w=0.5u l=4u
XWE2    spp_o   minus   VSS    VSS  sg13_hv_nmos w=2u   l=0.45u
XWF1    spp_d   minusb  wf     VDD  sg13_hv_pmos w=0.3u l=0.45u
XWF3    wf      VSS     VDD    VDD  sg13_hv_pmos w=0.5u l=4u
XWF2    spp_d   minusb  VSS    VSS  sg13_hv_nmos w=2u   l=0.45u
XWG1    spn_o   plus    wg     VDD  sg13_hv_pmos w=0.3u l=0.45u
XWG3    wg      VSS     VDD    VDD  sg13_hv_pmos w=0.5u l=4u
XWG2    spn_o   plus    VSS    VSS  sg13_hv_nmos w=2u   l=0.45u
XWH1    spn_d   plusb   wh     VDD  sg13_hv_pmos w=0.3u l=0.45u
XWH3    wh      VSS     VDD    VDD  sg13_hv_pmos w=0.5u l=4u
XWH2    spn_d   plusb   VSS    VSS  sg13_hv_nmos w=2u   l=0.45u

*------------------------------------------------------------------------------
* Estimated wire loads
*------------------------------------------------------------------------------
* The PMOS gate line is routed over a VDD shield, so its wiring capacitance
* is to VDD. With 40 fF to ground the released line drifted 0.83 mV from its
* reference for every volt that the supply rose after BIAS_RDY, and 0.13 mV
* with the shield.
CW1     vbn     VSS   40f
CW2     vbp     VDD   40f
CW3     vcn     VSS   30f
CW4     vcp     VSS   30f
CW5     ndr     VSS   10f
CW6     IB_DAC  VSS   20f
CW7     ncp     VSS   5f
CW8     ncn     VSS   5f
CW9     pcp     VSS   5f
CW10    pcn     VSS   5f
CW11    SUMP    VSS   20f
CW12    SUMN    VSS   20f
CW13    VDUMP   VSS   30f
CW14    snp_o   VSS   5f
CW15    snp_d   VSS   5f
CW16    snn_o   VSS   5f
CW17    snn_d   VSS   5f
CW18    spp_o   VSS   5f
CW19    spp_d   VSS   5f
CW20    spn_o   VSS   5f
CW21    spn_d   VSS   5f
CW22    HOLD    VSS   20f
CW23    HOLDB   VSS   20f
CW24    up_q    VSS   3f
CW25    dn_q    VSS   3f
CW26    plus    VSS   5f
CW27    minus   VSS   5f
CW28    UP      VSS   10f
CW29    DN      VSS   10f
CW30    BIAS_RDY VSS  10f
CWP1    up_e    VSS  2f
CWP2    up_inv  VSS  2f
CWP3    dn_e    VSS  2f
CWP4    dn_inv  VSS  2f
CWR1    pdm     VSS   10f
CWF1    vgn     VSS   5f
CWF2    vgp     VSS   5f
CWS1    up_c    VSS   2f
CWS2    dn_c    VSS   2f
CWS3    up_buf  VSS   3f
CWS4    dn_buf  VSS   3f
CWS5    plus_data   VSS  3f
CWS6    minus_data  VSS  3f
CWS7    plus_drive  VSS  3f
CWS8    minus_drive VSS  3f

.ends blechop_dac
