.model darea d (tnom=27 is=1e-19 bv=10 nbv=40)
.model dperim d (is=1e-21)
.model dcorner d (is=1e-21)
.model dparea d (is=1e-20)
.model dpperim d (is=1e-20)
.model dpcorner d (is=1e-21)
.model dwell d (is=1e-18 bv=20 nbv=30)

* dantenna with a well diode the copy does not carry

.subckt dantenna 1 2
D1 1 2 darea area=1
D2 1 2 dwell area=1
.ends dantenna

.subckt dpantenna 1 2
D1 1 2 dparea area=1
.ends dpantenna
