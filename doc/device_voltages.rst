=======================
blechop device voltages
=======================

The listing gives, at each corner, the circuit nodes that leave the rails and
the largest magnitude of VGS, VDS and VGD of every MOS device of the whole
circuit, taken over the devices bench (benches/devices.sp), clocked with
chopping on through every change between the codes +1, 0 and -1 after the
power-up operating point. It is generated at ff_cold and ff_hot_wcs by ``make
devices`` (benches/device_voltages.py) from the runs in
build/signoff/blechop.sim.devices/spec/devices/ff_cold,
build/signoff/crossings.sim.devices/spec/devices/ff_hot_wcs, and is not edited
by hand.

1. Ratings
==========

The kit rates its thick-oxide (hv) MOS for a 3.3 V supply (the SG13G2 process
kit's overview, device list). Its hv MOS model parameters carry
safe-operating-area limits of 3.0 V for VGS, VGD, VGB and VDS, which the model
checks only when SWSOA is set, and it is off by default. A gate that swings
from rail to rail sees the full supply, 3.6 V here. This is above the 3.3 V
rating and is the exception that the datasheet records.

2. Summary
==========

The table gives, for each corner, the devices that see more than 3.3 V but no
more than the supply (rail to rail), the devices that see more than the supply
by over 50 mV, and the worst node of each block among the nodes more than 0.1
V outside the rails.

========================================================  =======  ============  =============  =============  ==========================================================
corner                                                    devices  rail to rail  beyond supply  nodes outside  worst node outside the rails, by block
========================================================  =======  ============  =============  =============  ==========================================================
ff_cold (VDD 3.6 V, VDIG 1.32 V, -40 C, bcs passives)     418      128           103            20             blechop_clkgen 0.69 V (q_dly1), blechop_open 0.13 V (ph1b)
ff_hot_wcs (VDD 3.6 V, VDIG 1.32 V, 105 C, wcs passives)  418      137           94             19             blechop_clkgen 0.74 V (q_dly1), blechop_open 0.12 V (ph2)
========================================================  =======  ============  =============  =============  ==========================================================

3. ff_cold
==========

The run at ff_cold (VDD 3.6 V, VDIG 1.32 V, -40 C, bcs passives) lasts 2207
ns. The table lists the 20 nodes more than 0.1 V outside the rails, largest
first, with the block that holds each.

=======================  ==============  ==========  ===========  ===========  =========
node                     block           lowest (V)  highest (V)  outside (V)  side
=======================  ==============  ==========  ===========  ===========  =========
xip.xopen.xclk.q_dly1    blechop_clkgen  -0.69       4.07         0.69         below VSS
xip.xopen.xclk.en_ls     blechop_clkgen  -0.57       3.60         0.57         below VSS
xip.xopen.xclk.stack_m   blechop_clkgen  1.36        4.12         0.52         above VDD
xip.xopen.xclk.q_dly2    blechop_clkgen  -0.40       3.84         0.40         below VSS
xip.xopen.xclk.stack_h   blechop_clkgen  0.07        3.95         0.35         above VDD
xip.xopen.xclk.m         blechop_clkgen  -0.06       3.91         0.31         above VDD
xip.xopen.xclk.hold_det  blechop_clkgen  -0.29       3.61         0.29         below VSS
xip.xopen.xclk.mid_s     blechop_clkgen  -0.25       2.93         0.25         below VSS
xip.xopen.xclk.qb_late   blechop_clkgen  -0.23       3.79         0.23         below VSS
xip.xopen.xclk.ck3       blechop_clkgen  -0.23       3.63         0.23         below VSS
xip.xopen.xclk.clk_lsb   blechop_clkgen  -0.21       3.62         0.21         below VSS
xip.xopen.xclk.ph2_late  blechop_clkgen  -0.16       3.61         0.16         below VSS
xip.xopen.xclk.d         blechop_clkgen  -0.09       3.75         0.15         above VDD
xip.xopen.xclk.enb       blechop_clkgen  -0.14       3.63         0.14         below VSS
xip.xopen.xclk.master    blechop_clkgen  -0.13       3.74         0.14         above VDD
xip.xopen.ph1b           blechop_open    -0.01       3.73         0.13         above VDD
xip.xopen.xclk.en        blechop_clkgen  -0.01       3.71         0.11         above VDD
xip.xopen.xclk.slave     blechop_clkgen  -0.11       3.71         0.11         below VSS
xip.xopen.ph2            blechop_open    -0.10       3.62         0.10         below VSS
xip.xopen.xclk.masterk   blechop_clkgen  -0.05       3.70         0.10         above VDD
=======================  ==============  ==========  ===========  ===========  =========

The next table lists the devices beyond the supply, largest first.

====================  =======  ====  =====  =======  =======  =======  ========================
device                type     W     L      VGS (V)  VDS (V)  VGD (V)  note
====================  =======  ====  =====  =======  =======  =======  ========================
xip.xopen.xclk.xmq1p  hv pmos  0.5u  1.5u   3.64     4.29     3.63     0.69 V beyond the supply
xip.xopen.xclk.xmq2p  hv pmos  0.5u  1.5u   4.29     4.00     4.20     0.69 V beyond the supply
xip.xopen.xclk.xmq2n  hv nmos  0.5u  3u     4.07     3.84     4.20     0.60 V beyond the supply
xip.xopen.xclk.xmle3  hv pmos  0.5u  3u     4.17     3.60     3.61     0.57 V beyond the supply
xip.xopen.xclk.xmle4  hv pmos  0.5u  3u     3.60     4.17     3.61     0.57 V beyond the supply
xip.xopen.xclk.xmq1n  hv nmos  0.5u  3u     3.63     4.07     3.63     0.47 V beyond the supply
xip.xopen.xclk.xmq3p  hv pmos  0.5u  1.5u   4.00     3.83     3.96     0.40 V beyond the supply
xip.xopen.xclk.xmq3n  hv nmos  0.5u  3u     3.84     3.79     3.96     0.36 V beyond the supply
xip.xopen.xclk.xmh5p  hv pmos  3u    0.45u  3.60     3.95     3.62     0.35 V beyond the supply
xip.xopen.xclk.xmc2p  hv pmos  3u    0.45u  3.68     3.95     3.65     0.35 V beyond the supply
xip.xopen.xclk.xmm4p  hv pmos  1.5u  0.45u  3.91     2.70     3.89     0.31 V beyond the supply
xip.xopen.xclk.xmc4n  hv nmos  0.6u  0.45u  3.91     3.67     3.91     0.31 V beyond the supply
xip.xopen.xclk.xmc4p  hv pmos  1.5u  0.45u  3.66     3.65     3.91     0.31 V beyond the supply
xip.xopen.xclk.xmc3n  hv nmos  1.2u  0.45u  3.67     3.89     3.90     0.30 V beyond the supply
xip.xopen.xclk.xmc3p  hv pmos  1.5u  0.45u  3.61     3.66     3.90     0.30 V beyond the supply
xip.xopen.xclk.xmm1n  hv nmos  0.6u  0.45u  3.90     3.66     3.89     0.30 V beyond the supply
xip.xopen.xclk.xmh3n  hv nmos  0.5u  0.45u  3.61     3.62     3.89     0.29 V beyond the supply
xip.xopen.xclk.xmh3p  hv pmos  1u    0.45u  3.89     3.67     3.89     0.29 V beyond the supply
xip.xopen.xclk.xmh2p  hv pmos  2u    0.45u  3.60     3.89     3.60     0.29 V beyond the supply
xip.xopen.xclk.xmc6n  hv nmos  1.2u  0.45u  3.71     3.85     3.71     0.25 V beyond the supply
xip.xopen.xclk.xmq4p  hv pmos  1.5u  0.45u  3.83     3.62     3.83     0.23 V beyond the supply
xip.xopen.xclk.xmn3p  hv pmos  3u    0.45u  3.83     3.38     3.83     0.23 V beyond the supply
xip.xopen.xclk.xmb5n  hv nmos  0.6u  0.45u  3.66     3.63     3.83     0.23 V beyond the supply
xip.xopen.xclk.xmb5p  hv pmos  1.5u  0.45u  3.62     3.83     3.83     0.23 V beyond the supply
xip.xopen.xclk.xmq4n  hv nmos  0.6u  0.45u  3.79     3.61     3.83     0.23 V beyond the supply
xip.xopen.xclk.xmn3n  hv nmos  0.6u  0.45u  3.79     3.61     3.83     0.23 V beyond the supply
xip.xopen.xclk.xmlc3  hv pmos  0.5u  1.5u   3.67     3.81     3.67     0.21 V beyond the supply
xip.xopen.xclk.xmlc4  hv pmos  0.5u  1.5u   3.81     3.67     3.67     0.21 V beyond the supply
xip.xopen.xclk.xmb1p  hv pmos  2u    0.45u  3.81     3.61     3.81     0.21 V beyond the supply
xip.xopen.xclk.xmh1p  hv pmos  3u    0.45u  3.81     3.63     3.81     0.21 V beyond the supply
xip.xopen.xclk.xmb1n  hv nmos  0.6u  0.45u  3.62     3.61     3.81     0.21 V beyond the supply
xip.xopen.xclk.xmh1n  hv nmos  0.6u  0.45u  3.62     3.59     3.80     0.20 V beyond the supply
xip.xopen.xclk.xmd6p  hv pmos  1.5u  0.45u  3.60     3.76     3.75     0.16 V beyond the supply
xip.xopen.xclk.xmd6n  hv nmos  0.6u  0.45u  3.61     3.61     3.75     0.15 V beyond the supply
xip.xopen.xclk.xmd2n  hv nmos  0.6u  0.45u  3.62     3.75     3.74     0.15 V beyond the supply
xip.xopen.xclk.xmd2p  hv pmos  1.5u  0.45u  3.71     3.75     3.63     0.15 V beyond the supply
xip.xopen.xclk.xmb7p  hv pmos  1.5u  0.45u  3.61     3.74     3.73     0.14 V beyond the supply
xip.xopen.xclk.xmd1p  hv pmos  1.5u  0.45u  3.69     3.61     3.74     0.14 V beyond the supply
xip.xopen.xclk.xmm2n  hv nmos  0.6u  0.45u  3.74     3.69     3.73     0.14 V beyond the supply
xip.xopen.xclk.xmb7n  hv nmos  0.6u  0.45u  3.71     3.63     3.73     0.13 V beyond the supply
xip.xopen.xclk.xmm2p  hv pmos  1.5u  0.45u  3.73     3.65     3.73     0.13 V beyond the supply
xip.xopen.xclk.xmo4n  hv nmos  2u    0.45u  3.61     3.73     3.72     0.13 V beyond the supply
xip.xopen.xclk.xmo4p  hv pmos  5u    0.45u  3.61     3.61     3.72     0.12 V beyond the supply
xip.xopen.xclk.xmb6n  hv nmos  0.6u  0.45u  3.61     3.71     3.71     0.11 V beyond the supply
xip.xopen.xclk.xmb6p  hv pmos  1.5u  0.45u  3.60     3.61     3.71     0.11 V beyond the supply
xip.xopen.xclk.xmc6p  hv pmos  1.5u  0.45u  3.61     3.62     3.71     0.11 V beyond the supply
xip.xopen.xclk.xms2p  hv pmos  1.5u  0.45u  3.71     3.64     3.70     0.11 V beyond the supply
xip.xopen.xclk.xms2n  hv nmos  0.6u  0.45u  3.71     3.63     3.70     0.11 V beyond the supply
xip.xopen.xclk.xmo7p  hv pmos  5u    0.45u  3.61     3.70     3.70     0.10 V beyond the supply
xip.xopen.xclk.xmo7n  hv nmos  2u    0.45u  3.63     3.62     3.70     0.10 V beyond the supply
xip.xopen.xclk.xmm3n  hv nmos  0.6u  0.45u  3.69     3.70     3.70     0.10 V beyond the supply
xip.xopen.xclk.xmm3p  hv pmos  1.5u  0.45u  3.65     3.65     3.70     0.10 V beyond the supply
xip.xopen.xclk.xms3n  hv nmos  0.6u  0.45u  3.63     3.70     3.69     0.10 V beyond the supply
xip.xopen.xclk.xms3p  hv pmos  1.5u  0.45u  3.64     3.64     3.69     0.09 V beyond the supply
xip.xopen.xclk.xms1n  hv nmos  0.6u  0.45u  3.64     3.69     3.62     0.09 V beyond the supply
xip.xopen.xclk.xms1p  hv pmos  1.5u  0.45u  3.66     3.69     3.64     0.09 V beyond the supply
xip.xopen.xdac.xdpbn  hv nmos  1u    0.45u  3.65     3.67     3.65     0.07 V beyond the supply
xip.xopen.xdac.xdmbn  hv nmos  1u    0.45u  3.65     3.67     3.65     0.07 V beyond the supply
xip.xopen.xdac.xwb1   hv pmos  4u    0.45u  3.62     3.67     3.66     0.07 V beyond the supply
xip.xopen.xclk.xmd4p  hv pmos  1.5u  0.45u  3.60     3.67     3.67     0.07 V beyond the supply
xip.xopen.xclk.xmd4n  hv nmos  0.6u  0.45u  3.60     3.63     3.67     0.07 V beyond the supply
xip.xopen.xdac.xwd1   hv pmos  4u    0.45u  3.62     3.67     3.66     0.07 V beyond the supply
xip.xopen.xdac.xwa1   hv pmos  3u    0.45u  3.62     3.67     3.62     0.07 V beyond the supply
xip.xopen.xdac.xdpn2  hv nmos  1u    0.45u  3.65     3.66     3.66     0.06 V beyond the supply
xip.xopen.xdac.xdpn3  hv nmos  1u    0.45u  3.63     3.66     3.64     0.06 V beyond the supply
xip.xopen.xdac.xdpin  hv nmos  1u    0.45u  3.66     3.63     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwg2   hv nmos  2u    0.45u  3.66     3.63     3.66     0.06 V beyond the supply
xip.xopen.xdac.xdmn2  hv nmos  1u    0.45u  3.65     3.66     3.66     0.06 V beyond the supply
xip.xopen.xdac.xdmn3  hv nmos  1u    0.45u  3.63     3.66     3.64     0.06 V beyond the supply
xip.xopen.xdac.xdmin  hv nmos  1u    0.45u  3.66     3.63     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwe2   hv nmos  2u    0.45u  3.66     3.63     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwc1   hv pmos  3u    0.45u  3.62     3.66     3.63     0.06 V beyond the supply
xip.xopen.xdac.xdpp3  hv pmos  3u    0.45u  3.66     3.66     3.64     0.06 V beyond the supply
xip.xopen.xdac.xdmp3  hv pmos  3u    0.45u  3.66     3.66     3.64     0.06 V beyond the supply
xip.xopen.xdac.xdmip  hv pmos  1u    0.45u  3.62     3.62     3.66     0.06 V beyond the supply
xip.xopen.xdac.xdpip  hv pmos  1u    0.45u  3.62     3.62     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwg1   hv pmos  0.3u  0.45u  3.62     3.60     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwe1   hv pmos  0.3u  0.45u  3.62     3.60     3.66     0.06 V beyond the supply
xip.xopen.xclk.xmb4n  hv nmos  0.6u  0.45u  3.62     3.66     3.62     0.06 V beyond the supply
xip.xopen.xdac.xwb3   hv nmos  0.5u  4u     3.60     1.63     3.66     0.06 V beyond the supply
xip.xopen.xdac.xkubp  hv pmos  2u    0.45u  3.63     3.63     3.66     0.06 V beyond the supply
xip.xopen.xdac.xkubn  hv nmos  1u    0.45u  3.63     3.66     3.66     0.06 V beyond the supply
xip.xopen.xdac.xkdbp  hv pmos  2u    0.45u  3.63     3.63     3.66     0.06 V beyond the supply
xip.xopen.xdac.xkdbn  hv nmos  1u    0.45u  3.63     3.66     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwa3   hv nmos  0.5u  4u     3.60     1.67     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwc3   hv nmos  0.5u  4u     3.60     1.67     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwb2   hv nmos  0.3u  0.45u  3.66     3.62     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwd2   hv nmos  0.3u  0.45u  3.66     3.62     3.66     0.06 V beyond the supply
xip.xopen.xdac.xkup2  hv pmos  0.5u  0.45u  3.66     2.26     3.66     0.06 V beyond the supply
xip.xopen.xdac.xkdp2  hv pmos  0.5u  0.45u  3.66     2.26     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwd3   hv nmos  0.5u  4u     3.60     1.63     3.66     0.06 V beyond the supply
xip.xopen.xclk.xmm1p  hv pmos  1.5u  0.45u  3.63     3.66     3.64     0.06 V beyond the supply
xip.xopen.xdac.xkdn1  hv nmos  1u    0.45u  3.66     0.63     3.64     0.06 V beyond the supply
xip.xopen.xdac.xkun1  hv nmos  1u    0.45u  3.66     0.63     3.64     0.06 V beyond the supply
xip.xopen.xdac.xkdin  hv nmos  2u    0.45u  3.65     3.63     3.65     0.05 V beyond the supply
xip.xopen.xdac.xkuin  hv nmos  2u    0.45u  3.65     3.63     3.65     0.05 V beyond the supply
xip.xopen.xdac.xkdip  hv pmos  4u    0.45u  3.63     3.63     3.65     0.05 V beyond the supply
xip.xopen.xdac.xkuip  hv pmos  4u    0.45u  3.63     3.63     3.65     0.05 V beyond the supply
xip.xopen.xclk.xmo9n  hv nmos  0.6u  0.45u  3.63     3.65     3.63     0.05 V beyond the supply
xip.xopen.xclk.xmobn  hv nmos  1u    0.45u  3.65     3.63     3.65     0.05 V beyond the supply
xip.xopen.xdac.xdpan  hv nmos  0.5u  0.45u  3.63     3.65     3.65     0.05 V beyond the supply
xip.xopen.xdac.xdman  hv nmos  0.5u  0.45u  3.63     3.65     3.65     0.05 V beyond the supply
xip.xopen.xclk.xmobp  hv pmos  2.5u  0.45u  3.61     3.62     3.65     0.05 V beyond the supply
====================  =======  ====  =====  =======  =======  =======  ========================

4. ff_hot_wcs
=============

The run at ff_hot_wcs (VDD 3.6 V, VDIG 1.32 V, 105 C, wcs passives) lasts 2207
ns. The table lists the 19 nodes more than 0.1 V outside the rails, largest
first, with the block that holds each.

=======================  ==============  ==========  ===========  ===========  =========
node                     block           lowest (V)  highest (V)  outside (V)  side
=======================  ==============  ==========  ===========  ===========  =========
xip.xopen.xclk.q_dly1    blechop_clkgen  -0.74       4.13         0.74         below VSS
xip.xopen.xclk.en_ls     blechop_clkgen  -0.55       3.60         0.55         below VSS
xip.xopen.xclk.stack_m   blechop_clkgen  1.29        4.06         0.46         above VDD
xip.xopen.xclk.q_dly2    blechop_clkgen  -0.39       3.84         0.39         below VSS
xip.xopen.xclk.m         blechop_clkgen  -0.06       3.89         0.29         above VDD
xip.xopen.xclk.hold_det  blechop_clkgen  -0.26       3.60         0.26         below VSS
xip.xopen.xclk.ck3       blechop_clkgen  -0.25       3.65         0.25         below VSS
xip.xopen.xclk.stack_h   blechop_clkgen  0.80        3.84         0.24         above VDD
xip.xopen.xclk.clk_lsb   blechop_clkgen  -0.23       3.61         0.23         below VSS
xip.xopen.xclk.qb_late   blechop_clkgen  -0.23       3.79         0.23         below VSS
xip.xopen.xclk.mid_s     blechop_clkgen  -0.21       3.00         0.21         below VSS
xip.xopen.xclk.ph2_late  blechop_clkgen  -0.18       3.62         0.18         below VSS
xip.xopen.xclk.enb       blechop_clkgen  -0.16       3.63         0.16         below VSS
xip.xopen.xclk.d         blechop_clkgen  -0.09       3.74         0.14         above VDD
xip.xopen.xclk.master    blechop_clkgen  -0.13       3.74         0.14         above VDD
xip.xopen.ph2            blechop_open    -0.12       3.61         0.12         below VSS
xip.xopen.ph1b           blechop_open    -0.01       3.72         0.12         above VDD
xip.xopen.xclk.slave     blechop_clkgen  -0.11       3.70         0.11         below VSS
xip.xopen.xclk.en        blechop_clkgen  -0.01       3.71         0.11         above VDD
=======================  ==============  ==========  ===========  ===========  =========

The next table lists the devices beyond the supply, largest first.

====================  =======  ====  =====  =======  =======  =======  ========================
device                type     W     L      VGS (V)  VDS (V)  VGD (V)  note
====================  =======  ====  =====  =======  =======  =======  ========================
xip.xopen.xclk.xmq1p  hv pmos  0.5u  1.5u   3.64     4.34     3.63     0.74 V beyond the supply
xip.xopen.xclk.xmq2p  hv pmos  0.5u  1.5u   4.34     3.99     4.24     0.74 V beyond the supply
xip.xopen.xclk.xmq2n  hv nmos  0.5u  3u     4.13     3.84     4.24     0.64 V beyond the supply
xip.xopen.xclk.xmle3  hv pmos  0.5u  3u     4.15     3.60     3.61     0.55 V beyond the supply
xip.xopen.xclk.xmle4  hv pmos  0.5u  3u     3.60     4.15     3.61     0.55 V beyond the supply
xip.xopen.xclk.xmq1n  hv nmos  0.5u  3u     3.63     4.13     3.63     0.53 V beyond the supply
xip.xopen.xclk.xmq3p  hv pmos  0.5u  1.5u   3.99     3.83     3.95     0.39 V beyond the supply
xip.xopen.xclk.xmq3n  hv nmos  0.5u  3u     3.84     3.79     3.95     0.35 V beyond the supply
xip.xopen.xclk.xmm4p  hv pmos  1.5u  0.45u  3.89     2.77     3.87     0.29 V beyond the supply
xip.xopen.xclk.xmc4n  hv nmos  0.6u  0.45u  3.89     3.66     3.89     0.29 V beyond the supply
xip.xopen.xclk.xmc4p  hv pmos  1.5u  0.45u  3.66     3.65     3.89     0.29 V beyond the supply
xip.xopen.xclk.xmc3n  hv nmos  1.2u  0.45u  3.66     3.87     3.88     0.28 V beyond the supply
xip.xopen.xclk.xmc3p  hv pmos  1.5u  0.45u  3.61     3.66     3.88     0.28 V beyond the supply
xip.xopen.xclk.xmm1n  hv nmos  0.6u  0.45u  3.88     3.63     3.87     0.28 V beyond the supply
xip.xopen.xclk.xmh3n  hv nmos  0.5u  0.45u  3.60     3.61     3.86     0.26 V beyond the supply
xip.xopen.xclk.xmh3p  hv pmos  1u    0.45u  3.86     3.67     3.86     0.26 V beyond the supply
xip.xopen.xclk.xmh2p  hv pmos  2u    0.45u  3.60     3.86     3.60     0.26 V beyond the supply
xip.xopen.xclk.xmb5n  hv nmos  0.6u  0.45u  3.64     3.65     3.86     0.26 V beyond the supply
xip.xopen.xclk.xmb5p  hv pmos  1.5u  0.45u  3.62     3.85     3.86     0.26 V beyond the supply
xip.xopen.xclk.xmh5p  hv pmos  3u    0.45u  3.60     3.84     3.61     0.24 V beyond the supply
xip.xopen.xclk.xmlc3  hv pmos  0.5u  1.5u   3.69     3.83     3.66     0.23 V beyond the supply
xip.xopen.xclk.xmlc4  hv pmos  0.5u  1.5u   3.83     3.69     3.66     0.23 V beyond the supply
xip.xopen.xclk.xmb1p  hv pmos  2u    0.45u  3.83     3.61     3.83     0.23 V beyond the supply
xip.xopen.xclk.xmh1p  hv pmos  3u    0.45u  3.83     3.63     3.83     0.23 V beyond the supply
xip.xopen.xclk.xmq4p  hv pmos  1.5u  0.45u  3.83     3.62     3.83     0.23 V beyond the supply
xip.xopen.xclk.xmn3p  hv pmos  3u    0.45u  3.83     2.51     3.83     0.23 V beyond the supply
xip.xopen.xclk.xmq4n  hv nmos  0.6u  0.45u  3.79     3.61     3.83     0.23 V beyond the supply
xip.xopen.xclk.xmn3n  hv nmos  0.6u  0.45u  3.79     3.61     3.83     0.23 V beyond the supply
xip.xopen.xclk.xmb1n  hv nmos  0.6u  0.45u  3.61     3.61     3.83     0.23 V beyond the supply
xip.xopen.xclk.xmc6n  hv nmos  1.2u  0.45u  3.70     3.81     3.70     0.21 V beyond the supply
xip.xopen.xclk.xmc2p  hv pmos  3u    0.45u  3.68     3.80     3.65     0.20 V beyond the supply
xip.xopen.xclk.xmd6p  hv pmos  1.5u  0.45u  3.61     3.78     3.78     0.18 V beyond the supply
xip.xopen.xclk.xmd6n  hv nmos  0.6u  0.45u  3.61     3.62     3.78     0.18 V beyond the supply
xip.xopen.xclk.xmb7p  hv pmos  1.5u  0.45u  3.61     3.76     3.73     0.16 V beyond the supply
xip.xopen.xclk.xmh1n  hv nmos  0.6u  0.45u  3.61     3.52     3.75     0.15 V beyond the supply
xip.xopen.xclk.xmd2n  hv nmos  0.6u  0.45u  3.61     3.74     3.73     0.14 V beyond the supply
xip.xopen.xclk.xmd2p  hv pmos  1.5u  0.45u  3.71     3.74     3.62     0.14 V beyond the supply
xip.xopen.xclk.xmm2n  hv nmos  0.6u  0.45u  3.74     3.69     3.73     0.14 V beyond the supply
xip.xopen.xclk.xmm2p  hv pmos  1.5u  0.45u  3.73     3.66     3.73     0.13 V beyond the supply
xip.xopen.xclk.xmd1p  hv pmos  1.5u  0.45u  3.68     3.61     3.73     0.13 V beyond the supply
xip.xopen.xclk.xmb7n  hv nmos  0.6u  0.45u  3.71     3.63     3.73     0.13 V beyond the supply
xip.xopen.xclk.xmo7p  hv pmos  5u    0.45u  3.60     3.72     3.72     0.12 V beyond the supply
xip.xopen.xclk.xmo4n  hv nmos  2u    0.45u  3.61     3.72     3.71     0.12 V beyond the supply
xip.xopen.xclk.xmo7n  hv nmos  2u    0.45u  3.63     3.61     3.72     0.12 V beyond the supply
xip.xopen.xclk.xms2p  hv pmos  1.5u  0.45u  3.71     3.64     3.71     0.11 V beyond the supply
xip.xopen.xclk.xmo4p  hv pmos  5u    0.45u  3.61     3.61     3.71     0.11 V beyond the supply
xip.xopen.xclk.xms2n  hv nmos  0.6u  0.45u  3.70     3.63     3.71     0.11 V beyond the supply
xip.xopen.xclk.xmb6n  hv nmos  0.6u  0.45u  3.61     3.71     3.70     0.11 V beyond the supply
xip.xopen.xclk.xmb6p  hv pmos  1.5u  0.45u  3.60     3.61     3.70     0.10 V beyond the supply
xip.xopen.xclk.xmm3n  hv nmos  0.6u  0.45u  3.69     3.70     3.69     0.10 V beyond the supply
xip.xopen.xclk.xmc6p  hv pmos  1.5u  0.45u  3.61     3.63     3.70     0.10 V beyond the supply
xip.xopen.xclk.xms3n  hv nmos  0.6u  0.45u  3.63     3.69     3.69     0.09 V beyond the supply
xip.xopen.xclk.xmm3p  hv pmos  1.5u  0.45u  3.66     3.65     3.69     0.09 V beyond the supply
xip.xopen.xclk.xms3p  hv pmos  1.5u  0.45u  3.64     3.64     3.69     0.09 V beyond the supply
xip.xopen.xclk.xmd4p  hv pmos  1.5u  0.45u  3.61     3.67     3.67     0.07 V beyond the supply
xip.xopen.xclk.xmd4n  hv nmos  0.6u  0.45u  3.60     3.62     3.67     0.07 V beyond the supply
xip.xopen.xdac.xdmp3  hv pmos  3u    0.45u  3.67     3.66     3.64     0.07 V beyond the supply
xip.xopen.xdac.xdpp3  hv pmos  3u    0.45u  3.67     3.66     3.64     0.07 V beyond the supply
xip.xopen.xdac.xdpbn  hv nmos  1u    0.45u  3.64     3.66     3.64     0.06 V beyond the supply
xip.xopen.xdac.xdmbn  hv nmos  1u    0.45u  3.63     3.66     3.64     0.06 V beyond the supply
xip.xopen.xdac.xdmn2  hv nmos  1u    0.45u  3.63     3.66     3.66     0.06 V beyond the supply
xip.xopen.xdac.xdmn3  hv nmos  1u    0.45u  3.63     3.66     3.64     0.06 V beyond the supply
xip.xopen.xdac.xdmin  hv nmos  1u    0.45u  3.66     3.62     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwe2   hv nmos  2u    0.45u  3.66     3.62     3.66     0.06 V beyond the supply
xip.xopen.xdac.xdpn2  hv nmos  1u    0.45u  3.64     3.66     3.66     0.06 V beyond the supply
xip.xopen.xdac.xdpn3  hv nmos  1u    0.45u  3.63     3.66     3.64     0.06 V beyond the supply
xip.xopen.xdac.xdpin  hv nmos  1u    0.45u  3.66     3.62     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwg2   hv nmos  2u    0.45u  3.66     3.62     3.66     0.06 V beyond the supply
xip.xopen.xdac.xdpap  hv pmos  1u    0.45u  3.66     3.62     3.66     0.06 V beyond the supply
xip.xopen.xdac.xdmap  hv pmos  1u    0.45u  3.66     3.62     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwe1   hv pmos  0.3u  0.45u  3.62     3.60     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwg1   hv pmos  0.3u  0.45u  3.62     3.60     3.66     0.06 V beyond the supply
xip.xopen.xdac.xdmip  hv pmos  1u    0.45u  3.62     3.62     3.66     0.06 V beyond the supply
xip.xopen.xdac.xdpip  hv pmos  1u    0.45u  3.62     3.62     3.66     0.06 V beyond the supply
xip.xopen.xdac.xdpan  hv nmos  0.5u  0.45u  3.63     3.64     3.66     0.06 V beyond the supply
xip.xopen.xdac.xdman  hv nmos  0.5u  0.45u  3.62     3.63     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwb2   hv nmos  0.3u  0.45u  3.66     3.61     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwd2   hv nmos  0.3u  0.45u  3.66     3.61     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwb1   hv pmos  4u    0.45u  3.62     3.66     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwd1   hv pmos  4u    0.45u  3.62     3.66     3.66     0.06 V beyond the supply
xip.xopen.xdac.xkubp  hv pmos  2u    0.45u  3.63     3.63     3.66     0.06 V beyond the supply
xip.xopen.xdac.xkubn  hv nmos  1u    0.45u  3.63     3.65     3.66     0.06 V beyond the supply
xip.xopen.xdac.xkdbp  hv pmos  2u    0.45u  3.63     3.63     3.66     0.06 V beyond the supply
xip.xopen.xdac.xkdbn  hv nmos  1u    0.45u  3.63     3.65     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwb3   hv nmos  0.5u  4u     3.60     1.78     3.66     0.06 V beyond the supply
xip.xopen.xdac.xwd3   hv nmos  0.5u  4u     3.60     1.78     3.66     0.06 V beyond the supply
xip.xopen.xdac.xkup2  hv pmos  0.5u  0.45u  3.65     2.25     3.65     0.05 V beyond the supply
xip.xopen.xdac.xdmbp  hv pmos  4u    0.45u  3.62     3.65     3.64     0.05 V beyond the supply
xip.xopen.xdac.xdpbp  hv pmos  4u    0.45u  3.62     3.65     3.64     0.05 V beyond the supply
xip.xopen.xdac.xkdp2  hv pmos  0.5u  0.45u  3.65     2.24     3.65     0.05 V beyond the supply
xip.xopen.xclk.xmc2n  hv nmos  1.2u  0.45u  3.65     3.00     3.65     0.05 V beyond the supply
xip.xopen.xdac.xkdn1  hv nmos  1u    0.45u  3.65     0.68     3.64     0.05 V beyond the supply
xip.xopen.xdac.xkun1  hv nmos  1u    0.45u  3.65     0.68     3.64     0.05 V beyond the supply
xip.xopen.xdac.xwa1   hv pmos  3u    0.45u  3.62     3.65     3.63     0.05 V beyond the supply
====================  =======  ====  =====  =======  =======  =======  ========================

5. Every device
===============

The table lists the largest of VGS, VDS and VGD of every MOS device at each corner,
in netlist order.

======================  =======  =====  =====  ===========  ==============
device                  type     W      L      ff_cold (V)  ff_hot_wcs (V)
======================  =======  =====  =====  ===========  ==============
xip.xopen.xbias.xmn1    hv nmos  12u    8u     0.97         0.83
xip.xopen.xbias.xmn2    hv nmos  48u    8u     0.82         0.67
xip.xopen.xbias.xmnc1   hv nmos  12u    2u     0.90         0.78
xip.xopen.xbias.xmnc2   hv nmos  12u    2u     2.07         2.21
xip.xopen.xbias.xmp1    hv pmos  32u    8u     1.09         0.93
xip.xopen.xbias.xmp2    hv pmos  32u    8u     1.09         0.93
xip.xopen.xbias.xmpc1   hv pmos  32u    2u     1.06         0.90
xip.xopen.xbias.xmpc2   hv pmos  32u    2u     2.17         2.29
xip.xopen.xbias.xmp3    hv pmos  16u    8u     2.27         2.37
xip.xopen.xbias.xmnb    hv nmos  1.5u   8u     1.33         1.23
xip.xopen.xbias.xmn3    hv nmos  6u     8u     2.09         2.22
xip.xopen.xbias.xmpb    hv pmos  4u     8u     1.51         1.38
xip.xopen.xbias.xms1    hv pmos  0.5u   100u   3.60         3.60
xip.xopen.xbias.xms2    hv nmos  12u    8u     0.97         0.83
xip.xopen.xbias.xms3    hv nmos  1u     1u     2.50         2.66
xip.xopen.xbias.xmod1   hv nmos  12u    8u     0.97         0.83
xip.xopen.xbias.xmodc1  hv nmos  12u    2u     1.98         2.12
xip.xopen.xbias.xmod2   hv nmos  12u    8u     0.97         0.83
xip.xopen.xbias.xmodc2  hv nmos  12u    2u     1.98         2.12
xip.xopen.xbias.xmod3   hv nmos  12u    8u     0.97         0.83
xip.xopen.xbias.xmodc3  hv nmos  12u    2u     1.98         2.12
xip.xopen.xbias.xmoc    hv nmos  12u    8u     0.97         0.83
xip.xopen.xbias.xmocc   hv nmos  12u    2u     1.84         1.96
xip.xopen.xbias.xmpr    hv pmos  8u     8u     1.62         1.90
xip.xopen.xbias.xmrr1   hv nmos  3u     2u     1.01         0.87
xip.xopen.xbias.xmrr2   hv nmos  3u     8u     0.97         0.84
xip.xopen.xbias.xmct    hv nmos  1.2u   8u     1.09         0.97
xip.xopen.xbias.xmca    hv nmos  4u     2u     2.05         2.18
xip.xopen.xbias.xmcb    hv nmos  4u     2u     1.68         1.98
xip.xopen.xbias.xmcpa   hv pmos  2u     2u     2.50         2.63
xip.xopen.xbias.xmcpb   hv pmos  2u     2u     0.82         0.65
xip.xopen.xbias.xmqp    hv pmos  1u     1u     2.50         2.63
xip.xopen.xbias.xmqn    hv nmos  1.2u   8u     3.59         3.59
xip.xopen.xbias.xmlp2   hv pmos  1u     0.45u  3.60         3.60
xip.xopen.xbias.xmln2   hv nmos  1u     0.45u  3.59         3.59
xip.xopen.xbias.xmn4    hv nmos  1.2u   8u     2.53         2.68
xip.xopen.xbias.xmpe    hv pmos  3.2u   8u     1.07         0.92
xip.xopen.xbias.xmpd    hv pmos  3.2u   8u     1.07         0.92
xip.xopen.xbias.xmrs    hv nmos  1u     1u     3.60         3.60
xip.xopen.xbias.xmrv    hv nmos  1u     1u     3.60         3.60
xip.xopen.xbias.xmsd    hv nmos  2u     4u     0.49         0.32
xip.xopen.xbias.xmso    hv nmos  20u    4u     3.59         3.57
xip.xopen.xbias.xmsl    hv pmos  1.6u   8u     1.07         0.92
xip.xopen.xbias.xmsip   hv pmos  1u     0.45u  3.60         3.60
xip.xopen.xbias.xmsin   hv nmos  1u     0.45u  3.59         3.57
xip.xopen.xbias.xmrr    hv nmos  1u     1u     3.60         3.60
xip.xopen.xbias.xmtl    hv pmos  3.2u   8u     3.58         3.57
xip.xopen.xbias.xmtd    hv nmos  2.33u  23u    3.60         3.60
xip.xopen.xbias.xmtn1   hv nmos  1u     0.45u  2.81         2.94
xip.xopen.xbias.xmtn2   hv nmos  1u     0.45u  3.58         3.57
xip.xopen.xbias.xmtn3   hv nmos  1u     0.45u  0.79         0.66
xip.xopen.xbias.xmtp1   hv pmos  2u     0.45u  3.58         3.57
xip.xopen.xbias.xmtp2   hv pmos  2u     0.45u  3.58         3.57
xip.xopen.xbias.xmtp3   hv pmos  2u     0.45u  3.60         3.60
xip.xopen.xbias.xmbp    hv pmos  2u     0.45u  3.60         3.60
xip.xopen.xbias.xmbn    hv nmos  1u     0.45u  3.60         3.60
xip.xopen.xbias.xmrp    hv pmos  4u     0.45u  3.60         3.60
xip.xopen.xbias.xmrn    hv nmos  2u     0.45u  3.60         3.60
xip.xopen.xclk.xmlc1    hv nmos  3u     0.45u  3.62         3.61
xip.xopen.xclk.xmlc2    hv nmos  3u     0.45u  3.63         3.62
xip.xopen.xclk.xmlc5    hv nmos  0.6u   0.45u  1.36         1.35
xip.xopen.xclk.xmlc6    hv pmos  2u     0.45u  1.34         1.34
xip.xopen.xclk.xmlc3    hv pmos  0.5u   1.5u   3.81         3.83
xip.xopen.xclk.xmlc4    hv pmos  0.5u   1.5u   3.81         3.83
xip.xopen.xclk.xmle1    hv nmos  1.5u   0.45u  3.61         3.61
xip.xopen.xclk.xmle2    hv nmos  1.5u   0.45u  3.60         3.60
xip.xopen.xclk.xmle5    hv nmos  0.6u   0.45u  1.36         1.35
xip.xopen.xclk.xmle6    hv pmos  2u     0.45u  1.32         1.32
xip.xopen.xclk.xmle3    hv pmos  0.5u   3u     4.17         4.15
xip.xopen.xclk.xmle4    hv pmos  0.5u   3u     4.17         4.15
xip.xopen.xclk.xmls1    hv nmos  1.5u   0.45u  3.61         3.61
xip.xopen.xclk.xmls2    hv nmos  1.5u   0.45u  1.32         1.32
xip.xopen.xclk.xmls5    hv nmos  0.6u   0.45u  1.32         1.32
xip.xopen.xclk.xmls6    hv pmos  2u     0.45u  1.32         1.32
xip.xopen.xclk.xmls3    hv pmos  0.5u   3u     3.61         3.61
xip.xopen.xclk.xmls4    hv pmos  0.5u   3u     3.61         3.61
xip.xopen.xclk.xmb1n    hv nmos  0.6u   0.45u  3.81         3.83
xip.xopen.xclk.xmb1p    hv pmos  2u     0.45u  3.81         3.83
xip.xopen.xclk.xmb2n    hv nmos  0.6u   0.45u  3.62         3.62
xip.xopen.xclk.xmb2p    hv pmos  1.5u   0.45u  3.61         3.61
xip.xopen.xclk.xmb3n    hv nmos  0.6u   0.45u  3.62         3.62
xip.xopen.xclk.xmb3p    hv pmos  1.5u   0.45u  3.62         3.62
xip.xopen.xclk.xmb4n    hv nmos  0.6u   0.45u  3.66         3.64
xip.xopen.xclk.xmb4p    hv pmos  1.5u   0.45u  3.62         3.62
xip.xopen.xclk.xmb5n    hv nmos  0.6u   0.45u  3.83         3.86
xip.xopen.xclk.xmb5p    hv pmos  1.5u   0.45u  3.83         3.86
xip.xopen.xclk.xmb6n    hv nmos  0.6u   0.45u  3.71         3.71
xip.xopen.xclk.xmb6p    hv pmos  1.5u   0.45u  3.71         3.70
xip.xopen.xclk.xmb7n    hv nmos  0.6u   0.45u  3.73         3.73
xip.xopen.xclk.xmb7p    hv pmos  1.5u   0.45u  3.74         3.76
xip.xopen.xclk.xmb8n    hv nmos  0.6u   0.45u  3.61         3.61
xip.xopen.xclk.xmb8p    hv pmos  1.5u   0.45u  3.61         3.61
xip.xopen.xclk.xmc1n    hv nmos  1.2u   0.45u  3.61         3.61
xip.xopen.xclk.xmc2n    hv nmos  1.2u   0.45u  3.63         3.65
xip.xopen.xclk.xmc3n    hv nmos  1.2u   0.45u  3.90         3.88
xip.xopen.xclk.xmc1p    hv pmos  3u     0.45u  3.61         3.61
xip.xopen.xclk.xmc2p    hv pmos  3u     0.45u  3.95         3.80
xip.xopen.xclk.xmc3p    hv pmos  1.5u   0.45u  3.90         3.88
xip.xopen.xclk.xmc4n    hv nmos  0.6u   0.45u  3.91         3.89
xip.xopen.xclk.xmc4p    hv pmos  1.5u   0.45u  3.91         3.89
xip.xopen.xclk.xmc5n    hv nmos  1.2u   0.45u  3.62         3.62
xip.xopen.xclk.xmc6n    hv nmos  1.2u   0.45u  3.85         3.81
xip.xopen.xclk.xmc5p    hv pmos  1.5u   0.45u  3.62         3.63
xip.xopen.xclk.xmc6p    hv pmos  1.5u   0.45u  3.71         3.70
xip.xopen.xclk.xmc7n    hv nmos  0.6u   0.45u  3.64         3.64
xip.xopen.xclk.xmc7p    hv pmos  1.5u   0.45u  3.63         3.63
xip.xopen.xclk.xmd1n    hv nmos  0.6u   0.45u  3.63         3.62
xip.xopen.xclk.xmd1p    hv pmos  1.5u   0.45u  3.74         3.73
xip.xopen.xclk.xmd2n    hv nmos  0.6u   0.45u  3.75         3.74
xip.xopen.xclk.xmd2p    hv pmos  1.5u   0.45u  3.75         3.74
xip.xopen.xclk.xmm1n    hv nmos  0.6u   0.45u  3.90         3.88
xip.xopen.xclk.xmm1p    hv pmos  1.5u   0.45u  3.66         3.64
xip.xopen.xclk.xmm2n    hv nmos  0.6u   0.45u  3.74         3.74
xip.xopen.xclk.xmm2p    hv pmos  1.5u   0.45u  3.73         3.73
xip.xopen.xclk.xmm3n    hv nmos  0.6u   0.45u  3.70         3.70
xip.xopen.xclk.xmm3p    hv pmos  1.5u   0.45u  3.70         3.69
xip.xopen.xclk.xmm4n    hv nmos  0.6u   0.45u  3.64         3.64
xip.xopen.xclk.xmm4p    hv pmos  1.5u   0.45u  3.91         3.89
xip.xopen.xclk.xms1n    hv nmos  0.6u   0.45u  3.69         3.65
xip.xopen.xclk.xms1p    hv pmos  1.5u   0.45u  3.69         3.65
xip.xopen.xclk.xms2n    hv nmos  0.6u   0.45u  3.71         3.71
xip.xopen.xclk.xms2p    hv pmos  1.5u   0.45u  3.71         3.71
xip.xopen.xclk.xms3n    hv nmos  0.6u   0.45u  3.70         3.69
xip.xopen.xclk.xms3p    hv pmos  1.5u   0.45u  3.69         3.69
xip.xopen.xclk.xms4n    hv nmos  0.6u   0.45u  3.64         3.64
xip.xopen.xclk.xms4p    hv pmos  1.5u   0.45u  3.64         3.63
xip.xopen.xclk.xmq1n    hv nmos  0.5u   3u     4.07         4.13
xip.xopen.xclk.xmq1p    hv pmos  0.5u   1.5u   4.29         4.34
xip.xopen.xclk.xmq2n    hv nmos  0.5u   3u     4.20         4.24
xip.xopen.xclk.xmq2p    hv pmos  0.5u   1.5u   4.29         4.34
xip.xopen.xclk.xmq3n    hv nmos  0.5u   3u     3.96         3.95
xip.xopen.xclk.xmq3p    hv pmos  0.5u   1.5u   4.00         3.99
xip.xopen.xclk.xmq4n    hv nmos  0.6u   0.45u  3.83         3.83
xip.xopen.xclk.xmq4p    hv pmos  1.5u   0.45u  3.83         3.83
xip.xopen.xclk.xmn1n    hv nmos  0.6u   0.45u  3.62         3.61
xip.xopen.xclk.xmn2n    hv nmos  0.6u   0.45u  3.62         3.62
xip.xopen.xclk.xmn1p    hv pmos  3u     0.45u  3.62         3.62
xip.xopen.xclk.xmn2p    hv pmos  3u     0.45u  3.62         3.62
xip.xopen.xclk.xmn3n    hv nmos  0.6u   0.45u  3.83         3.83
xip.xopen.xclk.xmn4n    hv nmos  0.6u   0.45u  3.63         3.62
xip.xopen.xclk.xmn3p    hv pmos  3u     0.45u  3.83         3.83
xip.xopen.xclk.xmn4p    hv pmos  3u     0.45u  3.63         3.62
xip.xopen.xclk.xmd3n    hv nmos  0.5u   1u     3.60         3.60
xip.xopen.xclk.xmd3p    hv pmos  1u     0.45u  3.60         3.61
xip.xopen.xclk.xmd4n    hv nmos  0.6u   0.45u  3.67         3.67
xip.xopen.xclk.xmd4p    hv pmos  1.5u   0.45u  3.67         3.67
xip.xopen.xclk.xmd5n    hv nmos  0.5u   1u     3.61         3.61
xip.xopen.xclk.xmd5p    hv pmos  1u     0.45u  3.61         3.61
xip.xopen.xclk.xmd6n    hv nmos  0.6u   0.45u  3.75         3.78
xip.xopen.xclk.xmd6p    hv pmos  1.5u   0.45u  3.76         3.78
xip.xopen.xclk.xmh1p    hv pmos  3u     0.45u  3.81         3.83
xip.xopen.xclk.xmh1n    hv nmos  0.6u   0.45u  3.80         3.75
xip.xopen.xclk.xmh2n    hv nmos  1u     8u     3.61         3.60
xip.xopen.xclk.xmh2p    hv pmos  2u     0.45u  3.89         3.86
xip.xopen.xclk.xmh3n    hv nmos  0.5u   0.45u  3.89         3.86
xip.xopen.xclk.xmh3p    hv pmos  1u     0.45u  3.89         3.86
xip.xopen.xclk.xmh4n    hv nmos  0.6u   0.45u  3.63         3.62
xip.xopen.xclk.xmh5n    hv nmos  0.6u   0.45u  3.63         3.62
xip.xopen.xclk.xmh4p    hv pmos  3u     0.45u  3.62         3.61
xip.xopen.xclk.xmh5p    hv pmos  3u     0.45u  3.95         3.84
xip.xopen.xclk.xmo1n    hv nmos  0.8u   0.45u  3.63         3.62
xip.xopen.xclk.xmo1p    hv pmos  2u     0.45u  3.62         3.62
xip.xopen.xclk.xmo2n    hv nmos  0.5u   0.45u  3.61         3.61
xip.xopen.xclk.xmo2p    hv pmos  0.5u   0.45u  3.62         3.61
xip.xopen.xclk.xmo3n    hv nmos  2u     0.45u  3.63         3.62
xip.xopen.xclk.xmo3p    hv pmos  5u     0.45u  3.63         3.62
xip.xopen.xclk.xmo4n    hv nmos  2u     0.45u  3.73         3.72
xip.xopen.xclk.xmo4p    hv pmos  5u     0.45u  3.72         3.71
xip.xopen.xclk.xmo5n    hv nmos  0.8u   0.45u  3.63         3.63
xip.xopen.xclk.xmo5p    hv pmos  2u     0.45u  3.61         3.61
xip.xopen.xclk.xmo6n    hv nmos  0.5u   0.45u  3.61         3.61
xip.xopen.xclk.xmo6p    hv pmos  0.5u   0.45u  3.61         3.61
xip.xopen.xclk.xmo7n    hv nmos  2u     0.45u  3.70         3.72
xip.xopen.xclk.xmo7p    hv pmos  5u     0.45u  3.70         3.72
xip.xopen.xclk.xmo8n    hv nmos  2u     0.45u  3.62         3.63
xip.xopen.xclk.xmo8p    hv pmos  5u     0.45u  3.62         3.62
xip.xopen.xclk.xmo9n    hv nmos  0.6u   0.45u  3.65         3.65
xip.xopen.xclk.xmo9p    hv pmos  1.5u   0.45u  3.63         3.63
xip.xopen.xclk.xmoan    hv nmos  0.5u   0.45u  3.62         3.63
xip.xopen.xclk.xmoap    hv pmos  0.5u   0.45u  3.63         3.62
xip.xopen.xclk.xmobn    hv nmos  1u     0.45u  3.65         3.65
xip.xopen.xclk.xmobp    hv pmos  2.5u   0.45u  3.65         3.64
xip.xopen.xclk.xmocn    hv nmos  1u     0.45u  3.62         3.62
xip.xopen.xclk.xmocp    hv pmos  2.5u   0.45u  3.62         3.62
xip.xopen.xdac.xmdp     hv pmos  120u   14u    1.17         1.02
xip.xopen.xdac.xmpm     hv pmos  120u   14u    1.17         1.02
xip.xopen.xdac.xmpmc    hv pmos  48u    1u     2.03         2.14
xip.xopen.xdac.xmdnc    hv nmos  24u    1u     0.89         0.78
xip.xopen.xdac.xmdn     hv nmos  70u    23u    1.04         0.90
xip.xopen.xdac.xmpcn    hv pmos  20u    14u    2.22         2.32
xip.xopen.xdac.xmbn     hv nmos  1u     6u     1.38         1.28
xip.xopen.xdac.xmncp    hv nmos  1u     6u     2.00         2.13
xip.xopen.xdac.xmbp     hv pmos  2u     5u     1.60         1.47
xip.xopen.xdac.xmrp     hv pmos  0.3u   200u   0.50         0.24
xip.xopen.xdac.xmsbp    hv pmos  4u     0.45u  1.17         1.02
xip.xopen.xdac.xmrn     hv pmos  0.3u   200u   0.50         0.24
xip.xopen.xdac.xmsbn    hv nmos  2u     0.45u  1.04         0.90
xip.xopen.xdac.xmsbq    hv pmos  4u     0.45u  2.56         2.70
xip.xopen.xdac.xmrdp    hv pmos  1u     0.45u  3.60         3.60
xip.xopen.xdac.xmrdn    hv nmos  1u     0.45u  3.60         3.60
xip.xopen.xdac.xmtn     hv pmos  40.5u  1u     0.50         0.24
xip.xopen.xdac.xmkn     hv nmos  0.3u   36u    1.04         0.90
xip.xopen.xdac.xmtp     hv pmos  40.5u  1u     0.50         0.24
xip.xopen.xdac.xmkp     hv nmos  0.3u   36u    1.92         2.34
xip.xopen.xdac.xmnp     hv nmos  70u    23u    1.04         0.90
xip.xopen.xdac.xmnpc    hv nmos  24u    1u     1.35         1.33
xip.xopen.xdac.xmnpo    hv nmos  4u     0.45u  1.89         1.86
xip.xopen.xdac.xmnpd    hv nmos  4u     0.45u  1.91         1.88
xip.xopen.xdac.xmnn     hv nmos  70u    23u    1.04         0.90
xip.xopen.xdac.xmnnc    hv nmos  24u    1u     1.35         1.33
xip.xopen.xdac.xmnno    hv nmos  4u     0.45u  1.87         1.87
xip.xopen.xdac.xmnnd    hv nmos  4u     0.45u  1.90         1.88
xip.xopen.xdac.xmpp     hv pmos  120u   14u    1.17         1.02
xip.xopen.xdac.xmppc    hv pmos  48u    1u     1.30         1.29
xip.xopen.xdac.xmppo    hv pmos  10u    0.45u  1.91         1.90
xip.xopen.xdac.xmppd    hv pmos  10u    0.45u  1.89         1.89
xip.xopen.xdac.xmpn     hv pmos  120u   14u    1.17         1.02
xip.xopen.xdac.xmpnc    hv pmos  48u    1u     1.30         1.29
xip.xopen.xdac.xmpno    hv pmos  10u    0.45u  1.91         1.90
xip.xopen.xdac.xmpnd    hv pmos  10u    0.45u  1.90         1.89
xip.xopen.xdac.xlun1    hv nmos  4u     0.45u  2.91         3.01
xip.xopen.xdac.xluc1    hv nmos  4u     0.45u  3.63         3.64
xip.xopen.xdac.xlun2    hv nmos  4u     0.45u  2.96         2.89
xip.xopen.xdac.xlup1    hv pmos  0.3u   0.45u  3.61         3.61
xip.xopen.xdac.xlul1    hv pmos  0.5u   3u     3.62         3.62
xip.xopen.xdac.xlup2    hv pmos  0.3u   0.45u  3.61         3.61
xip.xopen.xdac.xlul2    hv pmos  0.5u   3u     3.60         3.60
xip.xopen.xdac.xluk1    hv nmos  0.5u   0.45u  3.63         3.63
xip.xopen.xdac.xluk2    hv nmos  0.5u   0.45u  3.63         3.63
xip.xopen.xdac.xluip    hv pmos  1u     0.45u  3.64         3.64
xip.xopen.xdac.xluin    hv nmos  0.5u   0.45u  3.64         3.64
xip.xopen.xdac.xldn1    hv nmos  4u     0.45u  2.92         3.02
xip.xopen.xdac.xldc1    hv nmos  4u     0.45u  3.63         3.64
xip.xopen.xdac.xldn2    hv nmos  4u     0.45u  2.96         2.89
xip.xopen.xdac.xldp1    hv pmos  0.3u   0.45u  3.61         3.61
xip.xopen.xdac.xldl1    hv pmos  0.5u   3u     3.62         3.62
xip.xopen.xdac.xldp2    hv pmos  0.3u   0.45u  3.61         3.61
xip.xopen.xdac.xldl2    hv pmos  0.5u   3u     3.60         3.60
xip.xopen.xdac.xldk1    hv nmos  0.5u   0.45u  3.63         3.63
xip.xopen.xdac.xldk2    hv nmos  0.5u   0.45u  3.63         3.63
xip.xopen.xdac.xldip    hv pmos  1u     0.45u  3.64         3.64
xip.xopen.xdac.xldin    hv nmos  0.5u   0.45u  3.64         3.64
xip.xopen.xdac.xkun1    hv nmos  1u     0.45u  3.66         3.65
xip.xopen.xdac.xkup1    hv pmos  1u     0.45u  3.62         3.62
xip.xopen.xdac.xkuip    hv pmos  4u     0.45u  3.65         3.64
xip.xopen.xdac.xkuin    hv nmos  2u     0.45u  3.65         3.64
xip.xopen.xdac.xkufp    hv pmos  0.5u   0.45u  3.63         3.63
xip.xopen.xdac.xkufn    hv nmos  0.5u   0.45u  3.63         3.63
xip.xopen.xdac.xkun2    hv nmos  0.5u   0.45u  3.63         3.62
xip.xopen.xdac.xkup2    hv pmos  0.5u   0.45u  3.66         3.65
xip.xopen.xdac.xkubp    hv pmos  2u     0.45u  3.66         3.66
xip.xopen.xdac.xkubn    hv nmos  1u     0.45u  3.66         3.66
xip.xopen.xdac.xkdn1    hv nmos  1u     0.45u  3.66         3.65
xip.xopen.xdac.xkdp1    hv pmos  1u     0.45u  3.62         3.62
xip.xopen.xdac.xkdip    hv pmos  4u     0.45u  3.65         3.64
xip.xopen.xdac.xkdin    hv nmos  2u     0.45u  3.65         3.64
xip.xopen.xdac.xkdfp    hv pmos  0.5u   0.45u  3.63         3.63
xip.xopen.xdac.xkdfn    hv nmos  0.5u   0.45u  3.63         3.63
xip.xopen.xdac.xkdn2    hv nmos  0.5u   0.45u  3.63         3.62
xip.xopen.xdac.xkdp2    hv pmos  0.5u   0.45u  3.66         3.65
xip.xopen.xdac.xkdbp    hv pmos  2u     0.45u  3.66         3.66
xip.xopen.xdac.xkdbn    hv nmos  1u     0.45u  3.66         3.66
xip.xopen.xdac.xdpt1    hv nmos  1u     0.45u  3.63         3.63
xip.xopen.xdac.xdpt2    hv pmos  1u     0.45u  3.63         3.63
xip.xopen.xdac.xdpd     hv nmos  1u     0.45u  3.63         3.63
xip.xopen.xdac.xdpap    hv pmos  1u     0.45u  3.65         3.66
xip.xopen.xdac.xdpan    hv nmos  0.5u   0.45u  3.65         3.66
xip.xopen.xdac.xdpbp    hv pmos  4u     0.45u  3.65         3.65
xip.xopen.xdac.xdpbn    hv nmos  1u     0.45u  3.67         3.66
xip.xopen.xdac.xdpp3    hv pmos  3u     0.45u  3.66         3.67
xip.xopen.xdac.xdpn2    hv nmos  1u     0.45u  3.66         3.66
xip.xopen.xdac.xdpn3    hv nmos  1u     0.45u  3.66         3.66
xip.xopen.xdac.xdmt1    hv nmos  1u     0.45u  3.63         3.63
xip.xopen.xdac.xdmt2    hv pmos  1u     0.45u  3.63         3.63
xip.xopen.xdac.xdmd     hv nmos  1u     0.45u  3.63         3.63
xip.xopen.xdac.xdmap    hv pmos  1u     0.45u  3.65         3.66
xip.xopen.xdac.xdman    hv nmos  0.5u   0.45u  3.65         3.66
xip.xopen.xdac.xdmbp    hv pmos  4u     0.45u  3.65         3.65
xip.xopen.xdac.xdmbn    hv nmos  1u     0.45u  3.67         3.66
xip.xopen.xdac.xdmp3    hv pmos  3u     0.45u  3.66         3.67
xip.xopen.xdac.xdmn2    hv nmos  1u     0.45u  3.66         3.66
xip.xopen.xdac.xdmn3    hv nmos  1u     0.45u  3.66         3.66
xip.xopen.xdac.xdpip    hv pmos  1u     0.45u  3.66         3.66
xip.xopen.xdac.xdpin    hv nmos  1u     0.45u  3.66         3.66
xip.xopen.xdac.xdmip    hv pmos  1u     0.45u  3.66         3.66
xip.xopen.xdac.xdmin    hv nmos  1u     0.45u  3.66         3.66
xip.xopen.xdac.xwa1     hv pmos  3u     0.45u  3.67         3.65
xip.xopen.xdac.xwa2     hv nmos  0.3u   0.45u  3.63         3.63
xip.xopen.xdac.xwa3     hv nmos  0.5u   4u     3.66         3.65
xip.xopen.xdac.xwb1     hv pmos  4u     0.45u  3.67         3.66
xip.xopen.xdac.xwb2     hv nmos  0.3u   0.45u  3.66         3.66
xip.xopen.xdac.xwb3     hv nmos  0.5u   4u     3.66         3.66
xip.xopen.xdac.xwc1     hv pmos  3u     0.45u  3.66         3.65
xip.xopen.xdac.xwc2     hv nmos  0.3u   0.45u  3.63         3.63
xip.xopen.xdac.xwc3     hv nmos  0.5u   4u     3.66         3.65
xip.xopen.xdac.xwd1     hv pmos  4u     0.45u  3.67         3.66
xip.xopen.xdac.xwd2     hv nmos  0.3u   0.45u  3.66         3.66
xip.xopen.xdac.xwd3     hv nmos  0.5u   4u     3.66         3.66
xip.xopen.xdac.xwe1     hv pmos  0.3u   0.45u  3.66         3.66
xip.xopen.xdac.xwe3     hv pmos  0.5u   4u     3.63         3.62
xip.xopen.xdac.xwe2     hv nmos  2u     0.45u  3.66         3.66
xip.xopen.xdac.xwf1     hv pmos  0.3u   0.45u  3.63         3.62
xip.xopen.xdac.xwf3     hv pmos  0.5u   4u     3.64         3.64
xip.xopen.xdac.xwf2     hv nmos  2u     0.45u  3.63         3.62
xip.xopen.xdac.xwg1     hv pmos  0.3u   0.45u  3.66         3.66
xip.xopen.xdac.xwg3     hv pmos  0.5u   4u     3.63         3.63
xip.xopen.xdac.xwg2     hv nmos  2u     0.45u  3.66         3.66
xip.xopen.xdac.xwh1     hv pmos  0.3u   0.45u  3.63         3.62
xip.xopen.xdac.xwh3     hv pmos  0.5u   4u     3.64         3.64
xip.xopen.xdac.xwh2     hv nmos  2u     0.45u  3.63         3.62
xip.xopen.xcore.x1      hv nmos  3u     0.45u  1.93         1.95
xip.xopen.xcore.x2      hv nmos  8u     2u     0.92         1.02
xip.xopen.xcore.x4      hv pmos  5u     0.45u  3.35         3.32
xip.xopen.xcore.x5      hv nmos  3u     0.45u  1.86         1.85
xip.xopen.xcore.x7      hv pmos  3u     1u     1.85         2.02
xip.xopen.xcore.x8      hv nmos  15u    1u     2.47         2.36
xip.xopen.xcore.x9      hv pmos  3u     2u     2.78         2.91
xip.xopen.xcore.x10     hv pmos  5u     0.45u  3.28         3.25
xip.xopen.xcore.x11     hv pmos  6u     0.45u  1.86         1.87
xip.xopen.xcore.x12     hv pmos  5u     0.45u  3.28         3.25
xip.xopen.xcore.x13     hv nmos  8u     2u     2.27         2.39
xip.xopen.xcore.x16     hv pmos  12u    1u     1.08         0.94
xip.xopen.xcore.x18     hv nmos  20u    8u     0.00         0.00
xip.xopen.xcore.x19     hv nmos  15u    1u     0.84         0.74
xip.xopen.xcore.x21     hv pmos  12u    1u     1.08         0.94
xip.xopen.xcore.x23     hv nmos  15u    1u     2.47         2.36
xip.xopen.xcore.x24     hv nmos  15u    1u     2.47         2.36
xip.xopen.xcore.x25     hv nmos  1u     2.1u   1.21         1.14
xip.xopen.xcore.x26     hv nmos  8u     2u     1.00         1.34
xip.xopen.xcore.x27     hv pmos  12u    2u     1.11         0.96
xip.xopen.xcore.x29     hv nmos  15u    1u     2.47         2.36
xip.xopen.xcore.x31     hv pmos  12u    1u     1.08         0.94
xip.xopen.xcore.x32     hv nmos  8u     2u     0.92         1.02
xip.xopen.xcore.x33     hv pmos  12u    2u     1.11         0.96
xip.xopen.xcore.x34     hv nmos  4u     0.5u   1.90         1.85
xip.xopen.xcore.x35     hv nmos  15u    1u     0.84         0.74
xip.xopen.xcore.x36     hv pmos  12u    1u     1.08         0.94
xip.xopen.xcore.x38     hv pmos  6u     0.45u  1.95         1.95
xip.xopen.xcore.x40     hv nmos  4u     0.5u   2.02         1.93
xip.xopen.xcore.x41     hv nmos  15u    1u     0.84         0.74
xip.xopen.xcore.x43     hv pmos  12u    2u     1.11         0.96
xip.xopen.xcore.x44     hv pmos  1.5u   0.5u   1.07         0.91
xip.xopen.xcore.x45     hv nmos  20u    8u     0.00         0.00
xip.xopen.xcore.x46     hv pmos  5u     0.45u  3.35         3.32
xip.xopen.xcore.x47     hv nmos  3u     0.45u  1.93         1.95
xip.xopen.xcore.x48     hv pmos  5u     0.45u  3.35         3.32
xip.xopen.xcore.x49     hv nmos  3u     0.45u  1.93         1.95
xip.xopen.xcore.x50     hv nmos  20u    8u     0.94         0.81
xip.xopen.xcore.x51     hv nmos  4u     0.5u   0.00         0.00
xip.xopen.xcore.x52     hv nmos  20u    8u     0.00         0.00
xip.xopen.xcore.x53     hv pmos  12u    2u     1.11         0.96
xip.xopen.xcore.x55     hv nmos  4u     0.5u   1.90         1.85
xip.xopen.xcore.x56     hv nmos  8u     2u     0.92         1.02
xip.xopen.xcore.x58     hv nmos  8u     2u     0.92         1.02
xip.xopen.xcore.x60     hv nmos  8u     2u     0.83         0.80
xip.xopen.xcore.x61     hv nmos  8u     2u     0.83         0.80
xip.xopen.xcore.x62     hv nmos  4u     2u     1.79         1.85
xip.xopen.xcore.x63     hv nmos  4u     0.5u   2.02         1.93
xip.xopen.xcore.x65     hv nmos  15u    1u     2.47         2.36
xip.xopen.xcore.x66     hv pmos  7u     0.5u   1.99         1.91
xip.xopen.xcore.x71     hv nmos  3u     0.45u  1.86         1.85
xip.xopen.xcore.x73     hv pmos  12u    2u     1.11         0.96
xip.xopen.xcore.x74     hv pmos  7u     0.5u   0.00         0.00
xip.xopen.xcore.x75     hv pmos  6u     0.45u  1.86         1.87
xip.xopen.xcore.x77     hv nmos  20u    8u     0.94         0.81
xip.xopen.xcore.x78     hv nmos  13.3u  8u     0.94         0.81
xip.xopen.xcore.x79     hv nmos  1u     1u     1.13         1.11
xip.xopen.xcore.x80     hv pmos  12u    2u     1.11         0.96
xip.xopen.xcore.x82     hv nmos  20u    8u     0.94         0.81
xip.xopen.xcore.x83     hv pmos  7u     0.5u   1.87         1.83
xip.xopen.xcore.x84     hv nmos  8u     2u     0.92         1.02
xip.xopen.xcore.x85     hv pmos  5u     0.45u  3.27         3.24
xip.xopen.xcore.x86     hv pmos  3u     2u     2.40         2.47
xip.xopen.xcore.x87     hv nmos  20u    8u     0.94         0.81
xip.xopen.xcore.x88     hv pmos  6.9u   2u     1.11         0.96
xip.xopen.xcore.x89     hv pmos  6u     0.45u  1.96         1.96
xip.xopen.xcore.x91     hv nmos  4u     0.5u   0.00         0.00
xip.xopen.xcore.x92     hv pmos  6u     0.45u  1.96         1.96
xip.xopen.xcore.x94     hv nmos  1.5u   1u     1.85         2.02
xip.xopen.xcore.x96     hv nmos  20u    8u     0.00         0.00
xip.xopen.xcore.x97     hv nmos  15u    1u     2.47         2.36
xip.xopen.xcore.x99     hv pmos  12u    2u     1.11         0.96
xip.xopen.xcore.x102    hv nmos  15u    1u     0.84         0.74
xip.xopen.xcore.x104    hv nmos  1.5u   1u     1.86         2.02
xip.xopen.xcore.x105    hv nmos  8u     2u     0.92         1.02
xip.xopen.xcore.x107    hv nmos  8u     2u     0.92         1.02
xip.xopen.xcore.x108    hv nmos  3u     0.45u  1.93         1.95
xip.xopen.xcore.x109    hv pmos  3u     2u     1.63         1.70
xip.xopen.xcore.x110    hv nmos  4u     2u     2.89         2.80
xip.xopen.xcore.x113    hv pmos  12u    2u     0.00         0.00
xip.xopen.xcore.x114    hv pmos  3u     2u     1.33         1.19
xip.xopen.xcore.x115    hv pmos  5u     0.45u  3.35         3.32
xip.xopen.xcore.x116    hv pmos  12u    2u     0.00         0.00
xip.xopen.xcore.x117    hv pmos  6u     0.45u  1.86         1.86
xip.xopen.xcore.x118    hv pmos  6u     0.45u  1.86         1.86
xip.xopen.xcore.x119    hv nmos  15u    1u     0.00         0.00
xip.xopen.xcore.x120    hv nmos  3u     0.45u  1.86         1.85
xip.xopen.xcore.x121    hv nmos  3u     0.45u  1.86         1.85
xip.xopen.xcore.x124    hv pmos  12u    1u     1.08         0.94
xip.xopen.xcore.x125    hv nmos  8u     2u     0.92         1.02
xip.xopen.xcore.x129    hv pmos  3u     1u     1.86         2.02
xip.xopen.xcore.x132    hv pmos  5u     0.45u  3.27         3.24
xip.xopen.xcore.x134    hv pmos  7u     0.5u   0.00         0.00
xip.xopen.xcore.x135    hv pmos  12u    1u     1.08         0.94
xip.xopen.xcore.x136    hv pmos  1u     1.1u   1.60         1.47
xip.xopen.xcore.x138    hv pmos  3u     2u     2.66         2.79
xip.xopen.xcore.x139    hv pmos  12u    1u     1.08         0.94
xip.xopen.xcore.x140    hv pmos  6u     0.45u  1.95         1.95
xip.xopen.xcore.x141    hv pmos  7u     0.5u   1.99         1.91
xip.xopen.xcore.x143    hv nmos  15u    1u     2.47         2.36
xip.xopen.xcore.x145    hv pmos  12u    1u     1.08         0.94
xip.xopen.xcore.x146    hv nmos  8u     2u     0.83         0.69
xip.xopen.xcore.x147    hv pmos  2u     1u     1.65         1.47
xip.xopen.xcore.x148    hv nmos  0.84u  0.5u   0.85         0.81
xip.xopen.xcore.x151    hv nmos  15u    1u     0.00         0.00
xip.xopen.xcore.x152    hv nmos  15u    1u     2.47         2.36
xip.xopen.xcore.x153    hv pmos  7u     0.5u   1.87         1.83
xip.xopen.xcore.x155    hv pmos  12u    2u     1.11         0.96
======================  =======  =====  =====  ===========  ==============
