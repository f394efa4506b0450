* antenna diode {device} l={l} w={w} under reverse bias, kit models and the copy without nbv
.lib cornerDIO.lib dio_tt
.include {copy}
.temp 25

* The diode currents are 1e-20 to 1e-10 A, and ngspice adds gmin inside every junction,
* so gmin is set far below them and the current is read from each junction.
.option gmin={gmin}

vd cathode 0 dc 0 ac 1
xd 0 cathode {device} l={l} w={w}
.save all @d.xd.d1[id] @d.xd.d2[id] @d.xd.d3[id]
.end
