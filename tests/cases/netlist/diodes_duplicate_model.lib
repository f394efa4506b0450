.model darea d (is=1e-19 bv=10 nbv=40)
.model dperim d (is=1e-21)
.model dcorner d (is=1e-21)
.model dparea d (is=1e-20)
.model dpperim d (is=1e-20)
.model dpcorner d (is=1e-21)
.model darea d (is=2e-19)

.subckt dantenna 1 2
D1 1 2 darea area=1
.ends dantenna

.subckt dpantenna 1 2
D1 1 2 dparea area=1
.ends dpantenna
