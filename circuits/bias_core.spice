.subckt bias_core VCC GND IB1 IB2 IB3 IB4 TRIM0 TRIM1 TRIM2

* PTAT PAIR
* Sizes hold at 27 C typical unless a corner is named.
* Nine equal units in a 3 x 3 common-centroid array, XM1 in the centre.
* W/L = 80 keeps XM1 (20 uA) in weak inversion, so the units at 1:8 density
* give n VT ln 8 = 77 mV across XR1. 80 um2 a unit gives a pair offset of
* 0.46 mV (1 sigma). L is 1u. Even at 8u a unit with 0.7 V of drain
* carried 27% more than one at 0.2 V, so length cannot make a copy of XM1
* accurate, and the copies below take XM2's drain voltage instead.
XM1 vn vn GND GND sg13_lv_nmos w=80u l=1u ng=8
+ as=18.2p ad=15.2p ps=103.64u pd=83.04u
XM2a vpc vn ns GND sg13_lv_nmos w=80u l=1u ng=8
+ as=18.2p ad=15.2p ps=103.64u pd=83.04u
XM2b vpc vn ns GND sg13_lv_nmos w=80u l=1u ng=8
+ as=18.2p ad=15.2p ps=103.64u pd=83.04u
XM2c vpc vn ns GND sg13_lv_nmos w=80u l=1u ng=8
+ as=18.2p ad=15.2p ps=103.64u pd=83.04u
XM2d vpc vn ns GND sg13_lv_nmos w=80u l=1u ng=8
+ as=18.2p ad=15.2p ps=103.64u pd=83.04u
XM2e vpc vn ns GND sg13_lv_nmos w=80u l=1u ng=8
+ as=18.2p ad=15.2p ps=103.64u pd=83.04u
XM2f vpc vn ns GND sg13_lv_nmos w=80u l=1u ng=8
+ as=18.2p ad=15.2p ps=103.64u pd=83.04u
XM2g vpc vn ns GND sg13_lv_nmos w=80u l=1u ng=8
+ as=18.2p ad=15.2p ps=103.64u pd=83.04u
XM2h vpc vn ns GND sg13_lv_nmos w=80u l=1u ng=8
+ as=18.2p ad=15.2p ps=103.64u pd=83.04u

* CORE RESISTOR
* 3.8 kohm (0.26 kohm/sq, 14.6 sq): 77 mV / 3.8 kohm = 20 uA. The length
* was trimmed so that the outputs land within 0.5% of their nominal values.
XR1 ns GND GND rppd w=2u l=29.2u b=0

* CORE MIRROR
* Same 10u x 2u finger and density as XPD, so vpc and vg sit at one voltage
* and each copy below sees exactly the drain voltage of the XM2 group.
* Vsg(XP2) + Vgs(XM1) = 0.81 V at slow_cold, against 0.95 V allowed.
XP1 vn vpc VCC VCC sg13_lv_pmos w=40u l=2u ng=4
+ as=10.6p ad=7.6p ps=62.12u pd=41.52u
XP2 vpc vpc VCC VCC sg13_lv_pmos w=40u l=2u ng=4
+ as=10.6p ad=7.6p ps=62.12u pd=41.52u

* DISTRIBUTION
* Each XMDn with its XRDn is a copy of the whole XM2 group and XR1, so it
* carries the core current with the same Vgs, source and drain voltages.
* Eight copies give 160 uA in XPD, whose gm (about 1.8 mS) charges the
* 290 pF of output gates with a time constant near 160 ns. Driven from the
* core alone (20 uA), the gate line took over 1 us to settle.
XMD1 vg vn nd1 GND sg13_lv_nmos w=640u l=1u ng=64
+ as=124.6p ad=121.6p ps=684.92u pd=664.32u
XRD1 nd1 GND GND rppd w=2u l=29.2u b=0
XMD2 vg vn nd2 GND sg13_lv_nmos w=640u l=1u ng=64
+ as=124.6p ad=121.6p ps=684.92u pd=664.32u
XRD2 nd2 GND GND rppd w=2u l=29.2u b=0
XMD3 vg vn nd3 GND sg13_lv_nmos w=640u l=1u ng=64
+ as=124.6p ad=121.6p ps=684.92u pd=664.32u
XRD3 nd3 GND GND rppd w=2u l=29.2u b=0
XMD4 vg vn nd4 GND sg13_lv_nmos w=640u l=1u ng=64
+ as=124.6p ad=121.6p ps=684.92u pd=664.32u
XRD4 nd4 GND GND rppd w=2u l=29.2u b=0
XMD5 vg vn nd5 GND sg13_lv_nmos w=640u l=1u ng=64
+ as=124.6p ad=121.6p ps=684.92u pd=664.32u
XRD5 nd5 GND GND rppd w=2u l=29.2u b=0
XMD6 vg vn nd6 GND sg13_lv_nmos w=640u l=1u ng=64
+ as=124.6p ad=121.6p ps=684.92u pd=664.32u
XRD6 nd6 GND GND rppd w=2u l=29.2u b=0
XMD7 vg vn nd7 GND sg13_lv_nmos w=640u l=1u ng=64
+ as=124.6p ad=121.6p ps=684.92u pd=664.32u
XRD7 nd7 GND GND rppd w=2u l=29.2u b=0
XMD8 vg vn nd8 GND sg13_lv_nmos w=640u l=1u ng=64
+ as=124.6p ad=121.6p ps=684.92u pd=664.32u
XRD8 nd8 GND GND rppd w=2u l=29.2u b=0
XPD vg vg VCC VCC sg13_lv_pmos w=320u l=2u ng=32
+ as=63.8p ad=60.8p ps=352.76u pd=332.16u

* OUTPUT MIRRORS
* 5 uA a 10u x 2u finger, as in XPD. The finger counts (306, 431, 446 and
* 538) set each stage near 13, 16, 19 and 23 mA through its replica ratio
* (8.50, 7.42, 8.53 and 8.55 with self-heating, at 27 C typical).
* L = 2u keeps each output within -3.4% (slow_cold, Vsd 0.19 V) to +0.3%
* (fast_hot, Vsd 0.5 V) of its finger ratio to XPD. L = 1u gave -6% at
* slow_cold.
XPO1 IB1 vg VCC VCC sg13_lv_pmos w=3060u l=2u ng=306
+ as=585.2p ad=581.4p ps=3197.04u pd=3176.28u
XPO2 IB2 vg VCC VCC sg13_lv_pmos w=4310u l=2u ng=431
+ as=820.8p ad=820.8p ps=4484.16u pd=4484.16u
XPO3 IB3 vg VCC VCC sg13_lv_pmos w=4460u l=2u ng=446
+ as=851.2p ad=847.4p ps=4650.24u pd=4629.48u
XPO4 IB4 vg VCC VCC sg13_lv_pmos w=5380u l=2u ng=538
+ as=1026p ad=1022.2p ps=5605.2u pd=5584.44u

* START-UP
* XSU (1.0 to 2.6 uA over the corners) lifts su whenever the output gates
* carry no current, and XSS then pulls the gate line into XM1, which starts
* the core and the copies. XSP is one output finger (5 uA when settled).
* XSN and XSK at 4:3 clear su once the gate line carries 25 to 70% of its
* final current, depending on the corner. L = 4u keeps that comparison free
* of drain-voltage error. With su cleared, XSS sits below its source (vn),
* so it is off in the operating point.
XSU su GND VCC VCC sg13_lv_pmos w=0.5u l=10u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSS vg su vn GND sg13_lv_nmos w=10u l=0.5u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSP nk vg VCC VCC sg13_lv_pmos w=10u l=2u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSN nk nk GND GND sg13_lv_nmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSK su nk GND GND sg13_lv_nmos w=3u l=4u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u

* WIRE LOADS
* The gate line runs past every output mirror, and each output crosses to
* its stage's replica node.
Cwire_vg vg GND 60f
Cwire_vn vn GND 10f
Cwire_vpc vpc GND 10f
Cwire_ib1 IB1 GND 40f
Cwire_ib2 IB2 GND 40f
Cwire_ib3 IB3 GND 40f
Cwire_ib4 IB4 GND 40f
.ends bias_core
