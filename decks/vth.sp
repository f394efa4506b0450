* ecpadwear threshold voltage, {{subckt}} w={{w}}u l={{l}}u at {{corner}}
.lib cornerMOSlv.lib {{mos}}
.lib cornerMOShv.lib {{mos}}
.temp {{temperature}}
.options {{options}}

* source and bulk at 0 (nMOS) or at the supply (pMOS), the drain 50 mV towards the other rail
vs s 0 {{source}}
vd d 0 {{drain}}
vg g 0 {{source}}
xm d g s s {{subckt}} w={{w}}u l={{l}}u

* The model's operating-point outputs are recorded at every sweep point only when saved
* before the run. Read after it, one value stands for the whole sweep.
.save v(g) i(vd) {{device}}[ids] {{device}}[gm] {{device}}[vth]
.end
