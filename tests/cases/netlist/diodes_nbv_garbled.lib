.model darea d (tnom=27 is=1e-19 bv=10 nbv=40)
* perimeter model with its nbv value written without an equals sign
.model dperim d (is=1e-21 bv=30 nbv 100)
.model dcorner d (is=1e-21)
.model dparea d (is=1e-20)
.model dpperim d (is=1e-20)
.model dpcorner d (is=1e-21)

.subckt dantenna 1 2
D1 1 2 darea area=1
.ends dantenna

.subckt dpantenna 1 2
D1 1 2 dparea area=1
.ends dpantenna
