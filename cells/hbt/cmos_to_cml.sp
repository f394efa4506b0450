* cmos_to_cml CMOS input steering an npn13G2 current-mode output pair

.subckt cmos_to_cml a z z_n ib vdd vss

* INPUT INVERTERS
xinvert_n a_bar a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xinvert_p a_bar a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xbuffer_n a_buffered a_bar vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xbuffer_p a_buffered a_bar vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* LOADS
xload_z vdd z vss rppd w=1u l=3.6u
xload_z_n vdd z_n vss rppd w=1u l=3.6u

* SWITCHING PAIR
xpair_a z_n a_buffered tail vss npn13G2 Nx=1
xpair_a_n z a_bar tail vss npn13G2 Nx=1

* TAIL MIRROR
* The lv nMOS output conductance moves the tail current by 15% between the 1.2 V and 1.5 V typical corners at L=0.5u, so the mirror uses L=1u and a 51 mV rppd degeneration on both sides, which brings that to 8%.
xreference ib ib reference_source vss sg13_lv_nmos w=24u l=1u ng=1 m=1
xtail tail ib tail_source vss sg13_lv_nmos w=24u l=1u ng=1 m=6
xreference_degeneration reference_source vss vss rppd w=1u l=3.6u m=1
xtail_degeneration tail_source vss vss rppd w=1u l=3.6u m=6

.ends cmos_to_cml
