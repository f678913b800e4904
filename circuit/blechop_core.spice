* ============================================================================
* blechop_core.spice
* Chopped fully differential folded-cascode amplifier
* ============================================================================

.subckt blechop_core VDD VSS IB_CORE VCM PH1 PH1B PH2 PH2B INP INN OUTP OUTN
+ SENSEP SENSEN

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* master diode, 10 uA from the bias block
XMB0   IB_CORE IB_CORE VDD     VDD sg13_hv_pmos w=3u   l=2u  ng=1

* NMOS reference
XMB1   VBN     IB_CORE VDD     VDD sg13_hv_pmos w=3u   l=2u  ng=1
XMB2   VBN     VBN     VSS     VSS sg13_hv_nmos w=8u   l=2u  ng=1

* NMOS cascode bias, W/L set for about 0.1 V of sink margin at ss_hot
XMB3   VBNC    IB_CORE VDD     VDD sg13_hv_pmos w=3u   l=2u  ng=1
XMB4   VBNC    VBNC    VSS     VSS sg13_hv_nmos w=1u   l=2.1u ng=1

* sink reference, same length as the sinks
XMB9   VBS     IB_CORE VDD     VDD sg13_hv_pmos w=3u   l=2u  ng=1
XMB10  VBS     VBS     VSS     VSS sg13_hv_nmos w=13.3u l=8u ng=1

* PMOS cascode bias, room for top source and output chopper
XMB5   VBPC    VBN     VSS     VSS sg13_hv_nmos w=8u   l=2u  ng=1
XMB6   VBPC    VBPC    VDD     VDD sg13_hv_pmos w=1u   l=1.1u ng=1

* class-AB stacks, output device and floating device replicas at 10 uA
XMB7   VABP    VBN     VSS     VSS sg13_hv_nmos w=8u   l=2u  ng=1
XMD2   VABP    VABP    ABPMID  VDD sg13_hv_pmos w=2u   l=1u  ng=1
XMD1   ABPMID  ABPMID  VDD     VDD sg13_hv_pmos w=1.5u l=0.5u ng=1
XMB8   VABN    IB_CORE VDD     VDD sg13_hv_pmos w=3u   l=2u  ng=1
XMD4   VABN    VABN    ABNMID  VSS sg13_hv_nmos w=1u   l=1u  ng=1
XMD3   ABNMID  ABNMID  VSS     VSS sg13_hv_nmos w=0.84u l=0.5u ng=1

* ----------------------------------------------------------------------------
* Input chopper
* ----------------------------------------------------------------------------

* break-before-make; straight on PH1, crossed on PH2
XSI1N  INP     PH1     GATEA   VSS sg13_hv_nmos w=6u   l=0.45u ng=2
XSI1P  INP     PH1B    GATEA   VDD sg13_hv_pmos w=12u  l=0.45u ng=2
XSI2N  INN     PH1     GATEB   VSS sg13_hv_nmos w=6u   l=0.45u ng=2
XSI2P  INN     PH1B    GATEB   VDD sg13_hv_pmos w=12u  l=0.45u ng=2
XSI3N  INP     PH2     GATEB   VSS sg13_hv_nmos w=6u   l=0.45u ng=2
XSI3P  INP     PH2B    GATEB   VDD sg13_hv_pmos w=12u  l=0.45u ng=2
XSI4N  INN     PH2     GATEA   VSS sg13_hv_nmos w=6u   l=0.45u ng=2
XSI4P  INN     PH2B    GATEA   VDD sg13_hv_pmos w=12u  l=0.45u ng=2

* ----------------------------------------------------------------------------
* Input pair and top sources
* ----------------------------------------------------------------------------

* tail 80 uA, VDSAT near 0.2 V for 0.3 V of room at ss_cold
XMT    TAIL    VBN     VSS     VSS sg13_hv_nmos w=64u  l=2u  ng=8

* pair, two instances per side for the common centroid
XM1A   FOLDA   GATEA   TAIL    VSS sg13_hv_nmos w=30u  l=1u  ng=2
XM1B   FOLDA   GATEA   TAIL    VSS sg13_hv_nmos w=30u  l=1u  ng=2
XM2A   FOLDB   GATEB   TAIL    VSS sg13_hv_nmos w=30u  l=1u  ng=2
XM2B   FOLDB   GATEB   TAIL    VSS sg13_hv_nmos w=30u  l=1u  ng=2

* top sources, 70 uA each, gate line from the common-mode loop
XMTA   FOLDA   VBPT    VDD     VDD sg13_hv_pmos w=48u  l=2u  ng=4
XMTB   FOLDB   VBPT    VDD     VDD sg13_hv_pmos w=48u  l=2u  ng=4

* ----------------------------------------------------------------------------
* Output chopper
* ----------------------------------------------------------------------------

* make-before-break; straight conducts while PH2 is low, crossed while PH1 is
* low, so all four carry the folding current through the gap
XSO1   FOLDA   PH2     CASP    VDD sg13_hv_pmos w=10u  l=0.45u ng=2
XSO2   FOLDB   PH2     CASN    VDD sg13_hv_pmos w=10u  l=0.45u ng=2
XSO3   FOLDA   PH1     CASN    VDD sg13_hv_pmos w=10u  l=0.45u ng=2
XSO4   FOLDB   PH1     CASP    VDD sg13_hv_pmos w=10u  l=0.45u ng=2

* ----------------------------------------------------------------------------
* Cascodes, floating class-AB control and sinks
* ----------------------------------------------------------------------------

* P side
XMCPP  GATEPP  VBPC    CASP    VDD sg13_hv_pmos w=48u  l=1u  ng=4
XMABPP GATEPP  VABP    GATENP  VDD sg13_hv_pmos w=3u   l=1u  ng=1
XMABNP GATEPP  VABN    GATENP  VSS sg13_hv_nmos w=1.5u l=1u  ng=1
XMCNP  GATENP  VBNC    SINKP   VSS sg13_hv_nmos w=30u  l=1u  ng=2
* sinks are unchopped, so 320 um2 and low gm hold flicker and offset down
XMSP   SINKP   VBS     VSS     VSS sg13_hv_nmos w=40u  l=8u  ng=2

* N side
XMCPN  GATEPN  VBPC    CASN    VDD sg13_hv_pmos w=48u  l=1u  ng=4
XMABPN GATEPN  VABP    GATENN  VDD sg13_hv_pmos w=3u   l=1u  ng=1
XMABNN GATEPN  VABN    GATENN  VSS sg13_hv_nmos w=1.5u l=1u  ng=1
XMCNN  GATENN  VBNC    SINKN   VSS sg13_hv_nmos w=30u  l=1u  ng=2
XMSN   SINKN   VBS     VSS     VSS sg13_hv_nmos w=40u  l=8u  ng=2

* ----------------------------------------------------------------------------
* Class-AB output and Miller compensation
* ----------------------------------------------------------------------------

* Output devices run at about 0.4 V overdrive. The weak side's gate then
* stays below the PMOS cascode and above the NMOS cascode at full swing.
XMOPP  OUTP    GATEPP  VDD     VDD sg13_hv_pmos w=14u  l=0.5u ng=2
XMONP  OUTP    GATENP  VSS     VSS sg13_hv_nmos w=8u   l=0.5u ng=2
XMOPN  OUTN    GATEPN  VDD     VDD sg13_hv_pmos w=14u  l=0.5u ng=2
XMONN  OUTN    GATENN  VSS     VSS sg13_hv_nmos w=8u   l=0.5u ng=2

* 6 pF to each output gate, 3.5 kOhm nulling resistors
XCCPP  OUTP    MILPP   cap_cmim w=63u l=63u
XRZPP  MILPP   GATEPP  VSS rppd w=2u l=27u b=0
XCCNP  OUTP    MILNP   cap_cmim w=63u l=63u
XRZNP  MILNP   GATENP  VSS rppd w=2u l=27u b=0
XCCPN  OUTN    MILPN   cap_cmim w=63u l=63u
XRZPN  MILPN   GATEPN  VSS rppd w=2u l=27u b=0
XCCNN  OUTN    MILNN   cap_cmim w=63u l=63u
XRZNN  MILNN   GATENN  VSS rppd w=2u l=27u b=0

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------

* sense divider, 500 kOhm per side with feed-forward caps, each side in
* 19 straight 100 um segments that fold in the layout
XRSP1    SENSEP  RSP1    VSS rppd w=1u l=100u b=0
XRSP2    RSP1    RSP2    VSS rppd w=1u l=100u b=0
XRSP3    RSP2    RSP3    VSS rppd w=1u l=100u b=0
XRSP4    RSP3    RSP4    VSS rppd w=1u l=100u b=0
XRSP5    RSP4    RSP5    VSS rppd w=1u l=100u b=0
XRSP6    RSP5    RSP6    VSS rppd w=1u l=100u b=0
XRSP7    RSP6    RSP7    VSS rppd w=1u l=100u b=0
XRSP8    RSP7    RSP8    VSS rppd w=1u l=100u b=0
XRSP9    RSP8    RSP9    VSS rppd w=1u l=100u b=0
XRSP10   RSP9    RSP10   VSS rppd w=1u l=100u b=0
XRSP11   RSP10   RSP11   VSS rppd w=1u l=100u b=0
XRSP12   RSP11   RSP12   VSS rppd w=1u l=100u b=0
XRSP13   RSP12   RSP13   VSS rppd w=1u l=100u b=0
XRSP14   RSP13   RSP14   VSS rppd w=1u l=100u b=0
XRSP15   RSP14   RSP15   VSS rppd w=1u l=100u b=0
XRSP16   RSP15   RSP16   VSS rppd w=1u l=100u b=0
XRSP17   RSP16   RSP17   VSS rppd w=1u l=100u b=0
XRSP18   RSP17   RSP18   VSS rppd w=1u l=100u b=0
XRSP19   RSP18   CMSENSE VSS rppd w=1u l=100u b=0
XRSN1    SENSEN  RSN1    VSS rppd w=1u l=100u b=0
XRSN2    RSN1    RSN2    VSS rppd w=1u l=100u b=0
XRSN3    RSN2    RSN3    VSS rppd w=1u l=100u b=0
XRSN4    RSN3    RSN4    VSS rppd w=1u l=100u b=0
XRSN5    RSN4    RSN5    VSS rppd w=1u l=100u b=0
XRSN6    RSN5    RSN6    VSS rppd w=1u l=100u b=0
XRSN7    RSN6    RSN7    VSS rppd w=1u l=100u b=0
XRSN8    RSN7    RSN8    VSS rppd w=1u l=100u b=0
XRSN9    RSN8    RSN9    VSS rppd w=1u l=100u b=0
XRSN10   RSN9    RSN10   VSS rppd w=1u l=100u b=0
XRSN11   RSN10   RSN11   VSS rppd w=1u l=100u b=0
XRSN12   RSN11   RSN12   VSS rppd w=1u l=100u b=0
XRSN13   RSN12   RSN13   VSS rppd w=1u l=100u b=0
XRSN14   RSN13   RSN14   VSS rppd w=1u l=100u b=0
XRSN15   RSN14   RSN15   VSS rppd w=1u l=100u b=0
XRSN16   RSN15   RSN16   VSS rppd w=1u l=100u b=0
XRSN17   RSN16   RSN17   VSS rppd w=1u l=100u b=0
XRSN18   RSN17   RSN18   VSS rppd w=1u l=100u b=0
XRSN19   RSN18   CMSENSE VSS rppd w=1u l=100u b=0
XCSP   SENSEP  CMSENSE cap_cmim w=18u l=18u
XCSN   SENSEN  CMSENSE cap_cmim w=18u l=18u

* error pair into the top-source diode
*
* The loop acts on the top sources because it can always cut them back. A
* loop on the sinks runs out of headroom when a low start collapses the
* pair's tail, and the amplifier then latches with its outputs low.
XMCT   CMTAIL  VBN     VSS     VSS sg13_hv_nmos w=16u  l=2u  ng=2
XMC1   VBPT    CMSENSE CMTAIL  VSS sg13_hv_nmos w=4u   l=2u  ng=1
XMC2   VDD     VCM     CMTAIL  VSS sg13_hv_nmos w=4u   l=2u  ng=1
XMCD   VBPT    VBPT    VDD     VDD sg13_hv_pmos w=6.9u l=2u  ng=1

.ends blechop_core
