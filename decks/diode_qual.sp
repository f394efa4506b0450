* antenna diode {device} l={l} w={w} under reverse bias at {temperature} C, kit models or our substitute
.lib cornerDIO.lib dio_tt
.include {substitute}
.temp {temperature}

* The diode currents are 1e-20 to 1e-9 A, and ngspice adds gmin inside every junction,
* so gmin is set far below them and the current is read from each junction.
.option gmin={gmin}

vd cathode 0 dc 0 ac 1
xd 0 cathode {device} l={l} w={w}
.save all {junctions}
.end
