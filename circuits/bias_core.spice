.subckt bias_core VCC GND IB1 IB2 IB3 IB4 TRIM0 TRIM1 TRIM2

* PTAT PAIR
* Nine equal units in a 3 x 3 common-centroid array, XM1 in the centre.
* The pair is held at equal drain-source voltage, so XM2's drain sits one
* core-resistor drop above XM1's. XM1 has only 0.10 V of drain at fast_hot
* (3.4 UT), so 3.5% of its current flows in reverse, and equal Vds makes the
* same fraction of XM2's current reverse. The core resistor then carries 1.09
* to 1.15 times VT ln 8 at every corner, the excess being moderate inversion.
* With ideal mirrors and XM2's drain tied to XM1's, it carried 0.91 times at
* fast_hot against 1.07 at tt.
XM1 vn vn GND GND sg13_lv_nmos w=200u l=0.5u ng=20
+ as=41p ad=38p ps=228.2u pd=207.6u                           ; W/L = 400, IC 0.05 to 0.075 at 15 to 26 uA
XM2 vd2 vn ns GND sg13_lv_nmos w=1600u l=0.5u ng=160
+ as=307.00p ad=304.00p ps=1681.40u pd=1660.80u       ; eight units of XM1, drawn around it

* CORE RESISTORS
XR1 ns GND GND rppd w=2u l=22.8u b=0                ; 3.0 kohm, 20 uA at 27 C typical
XRA va vn GND rppd w=2u l=22.8u b=0                 ; copy of XR1, puts va at vn + ns

* CASCODES
* Two levels, so that XM2's drain and every copy's drain stay within a
* millivolt when VCC moves. With one level XM2's drain moved 5 mV from 1.08
* to 1.32 V, and the outputs moved 0.9% more at fast_hot.
XMC1 vc vc va GND sg13_lv_nmos w=80u l=0.5u ng=8
+ as=18.2p ad=15.2p ps=103.64u pd=83.04u                      ; diode at IC 0.15, sets vc for the first level
XMC2 vq2 vc vd2 GND sg13_lv_nmos w=80u l=0.5u ng=8
+ as=18.2p ad=15.2p ps=103.64u pd=83.04u                      ; as XMC1 at the same current, so vd2 = va
XMC2B vpc vc2 vq2 GND sg13_lv_nmos w=80u l=0.5u ng=8
+ as=18.2p ad=15.2p ps=103.64u pd=83.04u                      ; second level, takes the supply swing
XRC vc2 vc GND rppd w=2u l=60u b=0              ; 0.13 to 0.19 V between the cascode gates

* CORE MIRROR
* Self-biased cascode. XP1 and XP2 keep 0.13 V of drain at slow_cold and see
* the same drain voltage, so their ratio does not follow VCC. With XP1 alone
* on vc2, the ratio moved 1.4% from 1.08 to 1.32 V at slow_cold. XPC1 and XPC2
* sit in their own wells with the bulk on the source, so body effect does not
* eat XP2's drain room.
XP1 vp1 vpc VCC VCC sg13_lv_pmos w=160u l=1u ng=16
+ as=34.6p ad=31.6p ps=187.16u pd=166.56u                     ; IC about 0.6, so the branch fits in 0.93 V at slow_cold
XP2 vp2 vpc VCC VCC sg13_lv_pmos w=160u l=1u ng=16
+ as=34.6p ad=31.6p ps=187.16u pd=166.56u                      ; as XP1
XPC1 vc2 vpc vp1 vp1 sg13_lv_pmos w=400u l=1u ng=40
+ as=79p ad=76p ps=435.8u pd=415.2u                           ; IC about 0.3, 0.13 V below XP1's Vsg
XPC2 vpc vpc vp2 vp2 sg13_lv_pmos w=400u l=1u ng=40
+ as=79p ad=76p ps=435.8u pd=415.2u                           ; as XPC1

* DISTRIBUTION
* 32 copies of XM1 with XRA and both cascode levels above it, written as
* four chains of devices eight units wide and drawn as 32 unit chains whose
* inner nodes are joined in groups of eight. One chain 32 units wide left the
* operating point unsolved at slow_cold on code 0. Each copy's drain sits
* at vn as XM1's does. The copies sink 640 uA from the gate line, which
* slews the output gates (about 480 pF at code 7) in a few hundred
* nanoseconds. Units 0.5u long keep the 41 gates on vn small, so vn settles
* in about 100 ns. The cascodes are short for the same reason: at 4u long,
* the gates on vc took over 400 ns to charge through XRA and XM1.
XMD1 nd1 vn GND GND sg13_lv_nmos w=1600u l=0.5u ng=160
+ as=307.00p ad=304.00p ps=1681.40u pd=1660.80u
XRD1 ne1 nd1 GND rppd w=16u l=22.8u b=0
XMCD1 nq1 vc ne1 GND sg13_lv_nmos w=640u l=0.5u ng=64
+ as=124.60p ad=121.60p ps=684.92u pd=664.32u
XMCE1 vg vc2 nq1 GND sg13_lv_nmos w=640u l=0.5u ng=64
+ as=124.60p ad=121.60p ps=684.92u pd=664.32u
XMD2 nd2 vn GND GND sg13_lv_nmos w=1600u l=0.5u ng=160
+ as=307.00p ad=304.00p ps=1681.40u pd=1660.80u
XRD2 ne2 nd2 GND rppd w=16u l=22.8u b=0
XMCD2 nq2 vc ne2 GND sg13_lv_nmos w=640u l=0.5u ng=64
+ as=124.60p ad=121.60p ps=684.92u pd=664.32u
XMCE2 vg vc2 nq2 GND sg13_lv_nmos w=640u l=0.5u ng=64
+ as=124.60p ad=121.60p ps=684.92u pd=664.32u
XMD3 nd3 vn GND GND sg13_lv_nmos w=1600u l=0.5u ng=160
+ as=307.00p ad=304.00p ps=1681.40u pd=1660.80u
XRD3 ne3 nd3 GND rppd w=16u l=22.8u b=0
XMCD3 nq3 vc ne3 GND sg13_lv_nmos w=640u l=0.5u ng=64
+ as=124.60p ad=121.60p ps=684.92u pd=664.32u
XMCE3 vg vc2 nq3 GND sg13_lv_nmos w=640u l=0.5u ng=64
+ as=124.60p ad=121.60p ps=684.92u pd=664.32u
XMD4 nd4 vn GND GND sg13_lv_nmos w=1600u l=0.5u ng=160
+ as=307.00p ad=304.00p ps=1681.40u pd=1660.80u
XRD4 ne4 nd4 GND rppd w=16u l=22.8u b=0
XMCD4 nq4 vc ne4 GND sg13_lv_nmos w=640u l=0.5u ng=64
+ as=124.60p ad=121.60p ps=684.92u pd=664.32u
XMCE4 vg vc2 nq4 GND sg13_lv_nmos w=640u l=0.5u ng=64
+ as=124.60p ad=121.60p ps=684.92u pd=664.32u

* REFERENCE
* XPR is not a diode. XPH holds its drain at IB4's voltage, brought down by
* the level shift XPL, so XPR sees the output fingers' source-drain voltage
* at every supply. A finger at 5 uA gives about 3% more current at 0.43 V
* than at 0.19 V (slow_cold), which a diode reference would pass straight to
* the outputs. Above about 1.15 V at fast_hot XPH runs out of drain room and
* XPR's drain sits up to 105 mV above IB4, so IB3 and IB4 there move 1.1%
* from 1.08 to 1.32 V against 0.6% at tt. IB1 and IB2 sit 30 mV below IB4 at
* code 0 and 20 mV above it at code 7, and move at most 2.1% (code 7).
XPR vr vg VCC VCC sg13_lv_pmos w=1280u l=2u ng=128
+ as=246.2p ad=243.2p ps=1349.24u pd=1328.64u                 ; 128 fingers of 10u x 2u at 5 uA
XPH vg vk vr VCC sg13_lv_pmos w=640u l=0.5u ng=64
+ as=124.6p ad=121.6p ps=684.92u pd=664.32u                   ; 1 uA/um, 64 times XPL
XPL vk vk IB4 VCC sg13_lv_pmos w=10u l=0.5u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u                         ; level shift, 10 uA out of IB4
XML vk vn GND GND sg13_lv_nmos w=100u l=0.5u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u                           ; half an XM1 unit, 10 uA

* TRIM DECODER
* Line tj is high at code j and above, tbj is its complement.
XIN0N nb0 TRIM0 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                         ; input inverter
XIN0P nb0 TRIM0 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; input inverter
XBUF0N b0 nb0 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                         ; minimum inverter
XBUF0P b0 nb0 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; minimum inverter
XIN1N nb1 TRIM1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                         ; input inverter
XIN1P nb1 TRIM1 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; input inverter
XBUF1N b1 nb1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                         ; minimum inverter
XBUF1P b1 nb1 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; minimum inverter
XIN2N nb2 TRIM2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                         ; input inverter
XIN2P nb2 TRIM2 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; input inverter
XBUF2N b2 nb2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                         ; minimum inverter
XBUF2P b2 nb2 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; minimum inverter
XT1N0 t1s0 nb0 GND GND sg13_lv_nmos w=1.5u l=0.13u ng=1
+ as=0.51p ad=0.51p ps=3.68u pd=3.68u                         ; series stack, widened
XT1N1 t1s1 nb1 t1s0 GND sg13_lv_nmos w=1.5u l=0.13u ng=1
+ as=0.51p ad=0.51p ps=3.68u pd=3.68u                         ; series stack, widened
XT1N2 t1 nb2 t1s1 GND sg13_lv_nmos w=1.5u l=0.13u ng=1
+ as=0.51p ad=0.51p ps=3.68u pd=3.68u                         ; series stack, widened
XT1P0 t1 nb0 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; minimum
XT1P1 t1 nb1 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; minimum
XT1P2 t1 nb2 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; minimum
XT2N0 t2s0 nb1 GND GND sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; series stack, widened
XT2N1 t2 nb2 t2s0 GND sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; series stack, widened
XT2P0 t2 nb1 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; minimum
XT2P1 t2 nb2 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; minimum
XA3N0 a3s0 b0 GND GND sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; series stack, widened
XA3N1 a3 b1 a3s0 GND sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; series stack, widened
XA3P0 a3 b0 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; minimum
XA3P1 a3 b1 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; minimum
XT3N0 t3s0 a3 GND GND sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; series stack, widened
XT3N1 t3 nb2 t3s0 GND sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; series stack, widened
XT3P0 t3 a3 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; minimum
XT3P1 t3 nb2 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; minimum
XT4N t4 nb2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                         ; minimum inverter
XT4P t4 nb2 VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; minimum inverter
XO5P0 o5s0 b0 VCC VCC sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                         ; series stack, widened
XO5P1 o5 b1 o5s0 VCC sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                         ; series stack, widened
XO5N0 o5 b0 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                         ; minimum
XO5N1 o5 b1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                         ; minimum
XT5P0 t5s0 o5 VCC VCC sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                         ; series stack, widened
XT5P1 t5 nb2 t5s0 VCC sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                         ; series stack, widened
XT5N0 t5 o5 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                         ; minimum
XT5N1 t5 nb2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                         ; minimum
XT6P0 t6s0 nb1 VCC VCC sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                         ; series stack, widened
XT6P1 t6 nb2 t6s0 VCC sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                         ; series stack, widened
XT6N0 t6 nb1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                         ; minimum
XT6N1 t6 nb2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                         ; minimum
XT7P0 t7s0 nb0 VCC VCC sg13_lv_pmos w=3u l=0.13u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u                         ; series stack, widened
XT7P1 t7s1 nb1 t7s0 VCC sg13_lv_pmos w=3u l=0.13u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u                         ; series stack, widened
XT7P2 t7 nb2 t7s1 VCC sg13_lv_pmos w=3u l=0.13u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u                         ; series stack, widened
XT7N0 t7 nb0 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                         ; minimum
XT7N1 t7 nb1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                         ; minimum
XT7N2 t7 nb2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                         ; minimum
XTB1N tb1 t1 GND GND sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                         ; drives the step's pass gate
XTB1P tb1 t1 VCC VCC sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u                         ; drives the step's pass gate
XTB2N tb2 t2 GND GND sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                         ; drives the step's pass gate
XTB2P tb2 t2 VCC VCC sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u                         ; drives the step's pass gate
XTB3N tb3 t3 GND GND sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                         ; drives the step's pass gate
XTB3P tb3 t3 VCC VCC sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u                         ; drives the step's pass gate
XTB4N tb4 t4 GND GND sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                         ; drives the step's pass gate
XTB4P tb4 t4 VCC VCC sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u                         ; drives the step's pass gate
XTB5N tb5 t5 GND GND sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                         ; drives the step's pass gate
XTB5P tb5 t5 VCC VCC sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u                         ; drives the step's pass gate
XTB6N tb6 t6 GND GND sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                         ; drives the step's pass gate
XTB6P tb6 t6 VCC VCC sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u                         ; drives the step's pass gate
XTB7N tb7 t7 GND GND sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u                         ; drives the step's pass gate
XTB7P tb7 t7 VCC VCC sg13_lv_pmos w=4u l=0.13u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u                         ; drives the step's pass gate

* SEGMENT SWITCHES
* One set a code step, shared by the four outputs, whose step-s segments
* turn on together. A gate goes to vg through the transmission gate while
* ts is high and to VCC through the pull-up while it is low. The n pass
* device is 0.5u long, 0.1 um a finger it drives, because at 0.13u it stayed
* in weak inversion at slow_cold and the large segments lagged the gate line.
XTNS1 gs1 t1 vg GND sg13_lv_nmos w=5u l=0.5u ng=1
+ as=1.70p ad=1.70p ps=10.68u pd=10.68u    ; 54 fingers
XTPS1 gs1 tb1 vg VCC sg13_lv_pmos w=5u l=0.13u ng=1
+ as=1.70p ad=1.70p ps=10.68u pd=10.68u
XTUS1 gs1 t1 VCC VCC sg13_lv_pmos w=0.5u l=0.5u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTNS2 gs2 t2 vg GND sg13_lv_nmos w=11u l=0.5u ng=2
+ as=3.74p ad=2.09p ps=23.36u pd=11.76u    ; 112 fingers
XTPS2 gs2 tb2 vg VCC sg13_lv_pmos w=11u l=0.13u ng=2
+ as=3.74p ad=2.09p ps=23.36u pd=11.76u
XTUS2 gs2 t2 VCC VCC sg13_lv_pmos w=0.5u l=0.5u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTNS3 gs3 t3 vg GND sg13_lv_nmos w=16u l=0.5u ng=2
+ as=5.44p ad=3.04p ps=33.55u pd=16.87u    ; 162 fingers
XTPS3 gs3 tb3 vg VCC sg13_lv_pmos w=16u l=0.13u ng=2
+ as=5.44p ad=3.04p ps=33.55u pd=16.87u
XTUS3 gs3 t3 VCC VCC sg13_lv_pmos w=0.5u l=0.5u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTNS4 gs4 t4 vg GND sg13_lv_nmos w=17u l=0.5u ng=2
+ as=5.78p ad=3.23p ps=35.41u pd=17.79u    ; 166 fingers
XTPS4 gs4 tb4 vg VCC sg13_lv_pmos w=17u l=0.13u ng=2
+ as=5.78p ad=3.23p ps=35.41u pd=17.79u
XTUS4 gs4 t4 VCC VCC sg13_lv_pmos w=0.5u l=0.5u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTNS5 gs5 t5 vg GND sg13_lv_nmos w=22u l=0.5u ng=3
+ as=6.38p ad=4.18p ps=38.41u pd=23.14u    ; 218 fingers
XTPS5 gs5 tb5 vg VCC sg13_lv_pmos w=22u l=0.13u ng=3
+ as=6.38p ad=4.18p ps=38.41u pd=23.14u
XTUS5 gs5 t5 VCC VCC sg13_lv_pmos w=0.5u l=0.5u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTNS6 gs6 t6 vg GND sg13_lv_nmos w=21u l=0.5u ng=3
+ as=6.09p ad=3.99p ps=36.66u pd=22.09u    ; 214 fingers
XTPS6 gs6 tb6 vg VCC sg13_lv_pmos w=21u l=0.13u ng=3
+ as=6.09p ad=3.99p ps=36.66u pd=22.09u
XTUS6 gs6 t6 VCC VCC sg13_lv_pmos w=0.5u l=0.5u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTNS7 gs7 t7 vg GND sg13_lv_nmos w=74u l=0.5u ng=8
+ as=16.83p ad=14.06p ps=96.09u pd=77.00u    ; 744 fingers
XTPS7 gs7 tb7 vg VCC sg13_lv_pmos w=74u l=0.13u ng=8
+ as=16.83p ad=14.06p ps=96.09u pd=77.00u
XTUS7 gs7 t7 VCC VCC sg13_lv_pmos w=0.5u l=0.5u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT 1
* A base group and seven segments of the reference finger (10u x 2u, 5 uA),
* the segments on the shared gate lines gs1 to gs7. Finger counts are the
* map's currents over 5 uA.
XPO1B IB1 vg VCC VCC sg13_lv_pmos w=1120u l=2u ng=112
+ as=215.8p ad=212.8p ps=1183.16u pd=1162.56u                 ; 0.56 mA at code 0
XPO1S1 IB1 gs1 VCC VCC sg13_lv_pmos w=100u l=2u ng=10
+ as=22.0p ad=19.0p ps=124.40u pd=103.80u                     ; to 0.61 mA at code 1
XPO1S2 IB1 gs2 VCC VCC sg13_lv_pmos w=120u l=2u ng=12
+ as=25.8p ad=22.8p ps=145.16u pd=124.56u                     ; to 0.67 mA at code 2
XPO1S3 IB1 gs3 VCC VCC sg13_lv_pmos w=160u l=2u ng=16
+ as=33.4p ad=30.4p ps=186.68u pd=166.08u                     ; to 0.75 mA at code 3
XPO1S4 IB1 gs4 VCC VCC sg13_lv_pmos w=320u l=2u ng=32
+ as=63.8p ad=60.8p ps=352.76u pd=332.16u                     ; to 0.91 mA at code 4
XPO1S5 IB1 gs5 VCC VCC sg13_lv_pmos w=480u l=2u ng=48
+ as=94.2p ad=91.2p ps=518.84u pd=498.24u                     ; to 1.15 mA at code 5
XPO1S6 IB1 gs6 VCC VCC sg13_lv_pmos w=700u l=2u ng=70
+ as=136.0p ad=133.0p ps=747.20u pd=726.60u                   ; to 1.50 mA at code 6
XPO1S7 IB1 gs7 VCC VCC sg13_lv_pmos w=2880u l=2u ng=288
+ as=550.2p ad=547.2p ps=3010.04u pd=2989.44u                 ; to 2.94 mA at code 7

* OUTPUT 2
XPO2B IB2 vg VCC VCC sg13_lv_pmos w=1540u l=2u ng=154
+ as=295.6p ad=292.6p ps=1619.12u pd=1598.52u                 ; 0.77 mA at code 0
XPO2S1 IB2 gs1 VCC VCC sg13_lv_pmos w=160u l=2u ng=16
+ as=33.4p ad=30.4p ps=186.68u pd=166.08u                     ; to 0.85 mA at code 1
XPO2S2 IB2 gs2 VCC VCC sg13_lv_pmos w=160u l=2u ng=16
+ as=33.4p ad=30.4p ps=186.68u pd=166.08u                     ; to 0.93 mA at code 2
XPO2S3 IB2 gs3 VCC VCC sg13_lv_pmos w=220u l=2u ng=22
+ as=44.8p ad=41.8p ps=248.96u pd=228.36u                     ; to 1.04 mA at code 3
XPO2S4 IB2 gs4 VCC VCC sg13_lv_pmos w=460u l=2u ng=46
+ as=90.4p ad=87.4p ps=498.08u pd=477.48u                     ; to 1.27 mA at code 4
XPO2S5 IB2 gs5 VCC VCC sg13_lv_pmos w=660u l=2u ng=66
+ as=128.4p ad=125.4p ps=705.68u pd=685.08u                   ; to 1.60 mA at code 5
XPO2S6 IB2 gs6 VCC VCC sg13_lv_pmos w=980u l=2u ng=98
+ as=189.2p ad=186.2p ps=1037.84u pd=1017.24u                 ; to 2.09 mA at code 6
XPO2S7 IB2 gs7 VCC VCC sg13_lv_pmos w=4060u l=2u ng=406
+ as=774.4p ad=771.4p ps=4234.88u pd=4214.28u                 ; to 4.12 mA at code 7

* OUTPUT 3
XPO3B IB3 vg VCC VCC sg13_lv_pmos w=3700u l=2u ng=370
+ as=706.0p ad=703.0p ps=3861.20u pd=3840.60u                 ; 1.85 mA at code 0
XPO3S1 IB3 gs1 VCC VCC sg13_lv_pmos w=120u l=2u ng=12
+ as=25.8p ad=22.8p ps=145.16u pd=124.56u                     ; to 1.91 mA at code 1
XPO3S2 IB3 gs2 VCC VCC sg13_lv_pmos w=300u l=2u ng=30
+ as=60.0p ad=57.0p ps=332.00u pd=311.40u                     ; to 2.06 mA at code 2
XPO3S3 IB3 gs3 VCC VCC sg13_lv_pmos w=400u l=2u ng=40
+ as=79.0p ad=76.0p ps=435.80u pd=415.20u                     ; to 2.26 mA at code 3
XPO3S4 IB3 gs4 VCC VCC sg13_lv_pmos w=240u l=2u ng=24
+ as=48.6p ad=45.6p ps=269.72u pd=249.12u                     ; to 2.38 mA at code 4
XPO3S5 IB3 gs5 VCC VCC sg13_lv_pmos w=240u l=2u ng=24
+ as=48.6p ad=45.6p ps=269.72u pd=249.12u                     ; to 2.50 mA at code 5
XPO3S6 IB3 gs6 VCC VCC sg13_lv_pmos w=240u l=2u ng=24
+ as=48.6p ad=45.6p ps=269.72u pd=249.12u                     ; to 2.62 mA at code 6
XPO3S7 IB3 gs7 VCC VCC sg13_lv_pmos w=240u l=2u ng=24
+ as=48.6p ad=45.6p ps=269.72u pd=249.12u                     ; to 2.74 mA at code 7

* OUTPUT 4
* Code 5 sits only 3% below code 6. Slow parts a little faster than the
* nominal one are written code 5, and their output P1dB at 85 C and 1.08 V
* follows this current.
XPO4B IB4 vg VCC VCC sg13_lv_pmos w=4440u l=2u ng=444
+ as=846.6p ad=843.6p ps=4629.32u pd=4608.72u                 ; 2.21 mA at code 0
XPO4S1 IB4 gs1 VCC VCC sg13_lv_pmos w=160u l=2u ng=16
+ as=33.4p ad=30.4p ps=186.68u pd=166.08u                     ; to 2.29 mA at code 1
XPO4S2 IB4 gs2 VCC VCC sg13_lv_pmos w=540u l=2u ng=54
+ as=105.6p ad=102.6p ps=581.12u pd=560.52u                   ; to 2.56 mA at code 2
XPO4S3 IB4 gs3 VCC VCC sg13_lv_pmos w=840u l=2u ng=84
+ as=162.6p ad=159.6p ps=892.52u pd=871.92u                   ; to 2.98 mA at code 3
XPO4S4 IB4 gs4 VCC VCC sg13_lv_pmos w=640u l=2u ng=64
+ as=124.6p ad=121.6p ps=684.92u pd=664.32u                   ; to 3.30 mA at code 4
XPO4S5 IB4 gs5 VCC VCC sg13_lv_pmos w=800u l=2u ng=80
+ as=155.0p ad=152.0p ps=851.00u pd=830.40u                   ; to 3.70 mA at code 5
XPO4S6 IB4 gs6 VCC VCC sg13_lv_pmos w=220u l=2u ng=22
+ as=44.8p ad=41.8p ps=248.96u pd=228.36u                     ; to 3.81 mA at code 6
XPO4S7 IB4 gs7 VCC VCC sg13_lv_pmos w=260u l=2u ng=26
+ as=52.4p ad=49.4p ps=290.48u pd=269.88u                     ; to 3.94 mA at code 7

* START-UP
* XSU lifts su while the gate line carries no current, and XSS pulls vpc into
* va, which starts the core mirror and XM1 together: with no current in XRA,
* va sits at vn. XSP is two reference fingers that the trim never switches,
* and XSN with XSK (1:1) clears su at 8 to 22% of the settled current. XSS's
* gate then sits va below its source, one core-resistor drop more than vn.
* With the source on vn the gate sat only 81 mV below it at fast_hot.
XSU su GND VCC VCC sg13_lv_pmos w=0.5u l=10u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u                         ; 1.0 to 2.6 uA over the corners
XSS vpc su va GND sg13_lv_nmos w=1u l=4u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u                         ; 18 to 60 uA of kick, little overshoot
XSP nk vg VCC VCC sg13_lv_pmos w=20u l=2u ng=2
+ as=6.8p ad=3.8p ps=41.36u pd=20.76u                         ; two reference fingers, 10 uA
XSN nk nk GND GND sg13_lv_nmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u                         ; long, so the 1:1 mirror holds
XSK su nk GND GND sg13_lv_nmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u                         ; as XSN
.ends bias_core
