* antenna diode {device} l={l} w={w} at {temperature} C, ramped to 3.3 V reverse and back with 1 ns edges
.lib cornerDIO.lib dio_tt
.include {substitute}
.temp {temperature}
.options {options}

vd cathode 0 pwl(0 0 1n 3.3 11n 3.3 12n 0 20n 0)
xd 0 cathode {device} l={l} w={w}
.end
