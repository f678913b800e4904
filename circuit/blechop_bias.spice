*==============================================================================
* blechop_bias.spice
* Beta-multiplier bias, dividers and ready flag
*==============================================================================

.subckt blechop_bias VDD VSS IB_DAC IB_CORE VCM VDUMP BIAS_RDY

*------------------------------------------------------------------------------
* Beta multiplier, 10 uA a branch
*------------------------------------------------------------------------------
* MN2 is four MN1 wide, so I = 1 / (2 k' S R^2). R is 60 % rsil and 40 % rppd
* by value: rsil alone overcorrects the mobility and leaves the DAC step high
* when cold and low when hot.
XMN1   n1   nb   VSS  VSS  sg13_hv_nmos w=12u l=8u ng=2
XMN2   nk   nb   ns   VSS  sg13_hv_nmos w=48u l=8u ng=8

* Both mirrors are wide-swing cascodes. With the plain PMOS mirror, XMP2 saw
* the whole supply change across its drain and the DAC reference moved 2 mV
* from 2.5 to 3.6 V, which the filtered gate lines cannot follow.
XMNC1  nb   nc   n1   VSS  sg13_hv_nmos w=12u l=2u ng=2
XMNC2  pb   nc   nk   VSS  sg13_hv_nmos w=12u l=2u ng=2
XMP1   p1   pb   VDD  VDD  sg13_hv_pmos w=32u l=8u ng=4
XMP2   p2   pb   VDD  VDD  sg13_hv_pmos w=32u l=8u ng=4
XMPC1  pb   pc   p1   VDD  sg13_hv_pmos w=32u l=2u ng=4
XMPC2  nb   pc   p2   VDD  sg13_hv_pmos w=32u l=2u ng=4

* cascode gates, 5 uA each, about 0.45 V across each mirror device
XMP3   nc   pb   VDD  VDD  sg13_hv_pmos w=16u  l=8u ng=2
XMNB   nc   nc   VSS  VSS  sg13_hv_nmos w=1.5u l=8u
XMN3   pc   nb   VSS  VSS  sg13_hv_nmos w=6u   l=8u
XMPB   pc   pc   VDD  VDD  sg13_hv_pmos w=4u   l=8u

XRS1   ns   nr1  VSS  rsil w=0.5u l=232u b=0
XRS2   nr1  nr2  VSS  rsil w=0.5u l=232u b=0
XRS3   nr2  nr3  VSS  rsil w=0.5u l=232u b=0
XRP1   nr3  VSS  VSS  rppd w=2u   l=49u  b=0

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------
* MS1 holds st high whenever MN1 carries nothing, so MS3 conducts in the zero
* state at DC and .op cannot settle there. Running, MS2 pulls st to ground and
* only the MS1 trickle remains.
XMS1   st   VSS  VDD  VDD  sg13_hv_pmos w=0.5u l=100u
XMS2   st   nb   VSS  VSS  sg13_hv_nmos w=12u  l=8u ng=2
XMS3   pb   st   nb   VSS  sg13_hv_nmos w=1u   l=1u

*------------------------------------------------------------------------------
* Reference outputs, 30 uA for the DAC and 10 uA for the core
*------------------------------------------------------------------------------
* nc biases the cascodes, so the output devices sit at the drain voltage of MN1.
XMOD1  odac1  nb  VSS   VSS  sg13_hv_nmos w=12u l=8u ng=2
XMODC1 IB_DAC nc  odac1 VSS  sg13_hv_nmos w=12u l=2u ng=2
XMOD2  odac2  nb  VSS   VSS  sg13_hv_nmos w=12u l=8u ng=2
XMODC2 IB_DAC nc  odac2 VSS  sg13_hv_nmos w=12u l=2u ng=2
XMOD3  odac3  nb  VSS   VSS  sg13_hv_nmos w=12u l=8u ng=2
XMODC3 IB_DAC nc  odac3 VSS  sg13_hv_nmos w=12u l=2u ng=2
XMOC   ocore  nb  VSS   VSS  sg13_hv_nmos w=12u l=8u ng=2
XMOCC  IB_CORE nc ocore VSS  sg13_hv_nmos w=12u l=2u ng=2

*------------------------------------------------------------------------------
* VCM divider with supply tap
*------------------------------------------------------------------------------
* 165 kOhm a side. The tap at 0.875 VDD feeds the supply monitor.
XRCM1  VDD   vtap  VSS  rppd w=1u l=160u b=0
XRCM2  vtap  VCM   VSS  rppd w=1u l=478u b=0
XRCM3  VCM   VSS   VSS  rppd w=1u l=638u b=0
XCCM   VCM   VSS   cap_cmim w=80u l=80u

*------------------------------------------------------------------------------
* VDUMP divider
*------------------------------------------------------------------------------
* The dumped NMOS and PMOS cell currents cancel here, and 30 pF takes up
* their mismatch and switching charge.
XRDU1  VDD    VDUMP  VSS  rppd w=1u l=638u b=0
XRDU2  VDUMP  VSS    VSS  rppd w=1u l=638u b=0
XCDU1  VDUMP  VSS    cap_cmim w=100u l=100u
XCDU2  VDUMP  VSS    cap_cmim w=100u l=100u

*------------------------------------------------------------------------------
* Supply monitor
*------------------------------------------------------------------------------
* vtap is compared with nrep, two stacked gate-source drops fed from the bias,
* so the monitor trips between 2.10 V (ff_hot) and 2.45 V (ss_cold), where
* the reference chain and the DAC cascodes are saturated. nrep follows VDD
* below that, so a dip reads as low. Past the trip the references move less
* than 0.5 mV up to 3.6 V, so the gate lines need not follow a ramp. A tap at
* 0.85 VDD tripped only 33 mV below the lowest supply at ss, -40 C with bcs
* passives, and one at 0.9 VDD released at tt where the chain still moved.
XMPR   nrep   pb    VDD    VDD  sg13_hv_pmos w=8u   l=8u
XMRR1  nrep   nrep  nrm    VSS  sg13_hv_nmos w=3u   l=2u
XMRR2  nrm    nrm   VSS    VSS  sg13_hv_nmos w=3u   l=8u
XMCT   ctail  nb    VSS    VSS  sg13_hv_nmos w=1.2u l=8u
XMCA   cout   vtap  ctail  VSS  sg13_hv_nmos w=4u   l=2u
XMCB   cmir   nrep  ctail  VSS  sg13_hv_nmos w=4u   l=2u
XMCPA  cout   cmir  VDD    VDD  sg13_hv_pmos w=2u   l=2u
XMCPB  cmir   cmir  VDD    VDD  sg13_hv_pmos w=2u   l=2u

* cout only swings down to the tail node, so a PMOS stage restores the level
XMQP   vok    cout  VDD    VDD  sg13_hv_pmos w=1u   l=1u
XMQN   vok    nb    VSS    VSS  sg13_hv_nmos w=1.2u l=8u
XMLP2  vlow   vok   VDD    VDD  sg13_hv_pmos w=1u   l=0.45u
XMLN2  vlow   vok   VSS    VSS  sg13_hv_nmos w=1u   l=0.45u

*------------------------------------------------------------------------------
* Ready delay, 1 uA into 2.9 pF
*------------------------------------------------------------------------------
* cdly is held at ground while the start-up is active, the supply is low or
* the supply is still rising. The delay and the charging of the DAC gate
* lines both run from the bias current, and the delay ends at least 3 us
* after the lines have settled at every corner.
*
* The delay, slope and trip currents come from their own PMOS diode. Mirrored
* straight from pb, the swings of cdly and trip kicked the bias by up to 1 mV
* at the DAC reference just as the gate lines were released.
XMN4   pd     nb    VSS    VSS  sg13_hv_nmos w=1.2u l=8u
XMPE   pd     pd    VDD    VDD  sg13_hv_pmos w=3.2u l=8u
XMPD   cdly   pd    VDD    VDD  sg13_hv_pmos w=3.2u l=8u
XCDLY1 cdly   VSS   cap_cmim w=31u l=31u
XCDLY2 cdly   VSS   cap_cmim w=31u l=31u
XMRS   cdly   st    VSS    VSS  sg13_hv_nmos w=1u   l=1u
XMRV   cdly   vlow  VSS    VSS  sg13_hv_nmos w=1u   l=1u

* Supply slope detector. A rise faster than about 12 mV/us (at 10 uA of
* bias) draws more than the 0.5 uA of XMSL through the 1:10 mirror, pulls
* rising low and holds cdly reset, so a 100 us ramp keeps the delay reset to
* its end. The diode current decays as 1/t once the supply stops, which
* leaves 4 to 10 us after a fast ramp before the reset lets go, longest at ss_hot.
XCSL   VDD    slope cap_cmim w=53u l=53u
XMSD   slope  slope  VSS   VSS  sg13_hv_nmos w=2u   l=4u
XMSO   rising slope  VSS   VSS  sg13_hv_nmos w=20u  l=4u ng=10
XMSL   rising pd     VDD   VDD  sg13_hv_pmos w=1.6u l=8u
XMSIP  rrst   rising VDD   VDD  sg13_hv_pmos w=1u   l=0.45u
XMSIN  rrst   rising VSS   VSS  sg13_hv_nmos w=1u   l=0.45u
XMRR   cdly   rrst   VSS   VSS  sg13_hv_nmos w=1u   l=1u

* Threshold at the reference gate-source voltage. XMTD runs at the current
* density of the DAC reference diode, so cdly trips near the NMOS line's
* own voltage and the delay keeps its ratio to the lines' charging across
* supply, where a threshold at half the supply did not.
XMTL   trip   pd    VDD    VDD  sg13_hv_pmos w=3.2u l=8u
XMTD   trip   cdly  VSS    VSS  sg13_hv_nmos w=2.33u l=23u

* trip floats until the bias runs, so it is tied to VDD by 50 fF. Left
* alone it read as ready, and BIAS_RDY followed the supply up to 1.2 V.
XCTR   trip   VDD   cap_cmim w=6u l=6u

* Schmitt trigger
XMTN1  sx     trip  VSS    VSS  sg13_hv_nmos w=1u   l=0.45u
XMTN2  sbar   trip  sx     VSS  sg13_hv_nmos w=1u   l=0.45u
XMTN3  VDD    sbar  sx     VSS  sg13_hv_nmos w=1u   l=0.45u
XMTP1  sy     trip  VDD    VDD  sg13_hv_pmos w=2u   l=0.45u
XMTP2  sbar   trip  sy     VDD  sg13_hv_pmos w=2u   l=0.45u
XMTP3  VSS    sbar  sy     VDD  sg13_hv_pmos w=2u   l=0.45u

* 50 fF on the trigger output rounds its regenerative edge. Without it the
* startup bench stopped at ff_cold just as BIAS_RDY rose, with ngspice unable
* to solve one time point at any step. Other power-ups still stop elsewhere
* (design notes 4.30).
XCSB   sbar   VSS   cap_cmim w=6u l=6u

* output
XMBP   rdyn      sbar  VDD  VDD  sg13_hv_pmos w=2u l=0.45u
XMBN   rdyn      sbar  VSS  VSS  sg13_hv_nmos w=1u l=0.45u
XMRP   BIAS_RDY  rdyn  VDD  VDD  sg13_hv_pmos w=4u l=0.45u
XMRN   BIAS_RDY  rdyn  VSS  VSS  sg13_hv_nmos w=2u l=0.45u

*------------------------------------------------------------------------------
* Estimated wire loads
*------------------------------------------------------------------------------
CW1    nb        VSS  10f
CW2    nc        VSS  10f
CW3    pb        VSS  10f
CW4    st        VSS  3f
CW5    ns        VSS  5f
CW6    IB_DAC    VSS  40f
CW7    IB_CORE   VSS  40f
CW8    VCM       VSS  40f
CW9    VDUMP     VSS  40f
CW10   vtap      VSS  3f
CW11   cout      VSS  3f
CW12   cdly      VSS  3f
CW13   sbar      VSS  3f
CW15   trip      VSS  3f
CW16   slope     VSS  3f
CW17   rising    VSS  3f
CW19   rrst      VSS  3f
CW14   rdyn      VSS  3f
CW18   BIAS_RDY  VSS  30f
CWR1   nrep      VSS  3f
CWR2   nrm       VSS  3f
CWR3   pc        VSS  10f
CWR4   n1        VSS  5f
CWR5   p1        VSS  5f
CWR6   p2        VSS  5f
CWR7   pd        VSS  5f


.ends blechop_bias
