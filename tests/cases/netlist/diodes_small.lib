.model darea d (tnom=27 is=1e-19 bv=10 ibv=1e-7 nbv = 40 n=1)
.MODEL dperim D (tnom=27 is=1e-21 bv=30 nbv=100 cj=1e-17)
.model dcorner d (is=1e-21)
.model dparea d (is=1e-20 bv=12 ibv=1e-6
+ nbv=11 tt=1e-12)
.model dpperim d (is=1e-20 NBV='2*5')
.model dpcorner d (is=1e-21 cj=0)

.subckt dantenna 1 2
* anode cathode
.params l=1u w=1u a=(l*w)/1p
D1 1 2 darea area=a
D2 1 2 dperim area=1
D3 1 2 dcorner area=4
.ends dantenna

.subckt dpantenna 1 2
D1 1 2 dparea area=1
D2 1 2 dpperim area=1
D3 1 2 dpcorner area=4
.ends dpantenna
