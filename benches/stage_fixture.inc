* SUPPLY OF THE FIXTURE
* Its own bond wire from the deck's VSUP, as the amplifier's, so the
* fixture's core and stages see the drop of one part's current, as a
* product would, and the amplifier beside it sees only its own.
RBONDF vsup vbondf 0.2
LBONDF vbondf vccf 1n

* BIAS CORE OF THE STAGES
* A second core on the same trim pins, with its outputs measured by
* zero-volt sources on the way to each stage's replica node.
XBIAS vccf 0 m1 m2 m3 m4 trim0 trim1 trim2 bias_core
VIB1 m1 ib1 0
VIB2 m2 ib2 0
VIB3 m3 ib3 0
VIB4 m4 ib4 0

* STAGES ALONE
XS1 b1 c1 ib1 e1 0 stage1
XR1 e1 0 emitter_return_s1
XS2 b2 c2 ib2 e2 0 stage2
XR2 e2 0 emitter_return_s2
XS3 b3 c3 ib3 e3 0 stage3
XR3 e3 0 emitter_return_s3
XS4 b4 c4 ib4 e4 0 stage4
XR4 e4 0 emitter_return_s4

* COLLECTOR FEEDS
LC1 vccf c1 1u
LC2 vccf c2 1u
LC3 vccf c3 1u
LC4 vccf c4 1u
