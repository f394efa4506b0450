* cml_to_cmos npn13G2 current-mode input converted to a full-swing CMOS output

* DRIVING INVERTER
.subckt cml_to_cmos_drive in out vdd vss
xdrive_n out in vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
xdrive_p out in vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 m=1
.ends cml_to_cmos_drive

.subckt cml_to_cmos a a_n y ib vdd vss

* LOADS
xload_out vdd out vss rppd w=1u l=3.6u
xload_out_n vdd out_n vss rppd w=1u l=3.6u

* SWITCHING PAIR
xpair_a out_n a tail vss npn13G2 Nx=1
xpair_a_n out a_n tail vss npn13G2 Nx=1

* TAIL MIRRORS
* The lv nMOS output conductance moves the tail current by 15% between the 1.2 V and 1.5 V typical corners at L=0.5u, so the mirror uses L=1u and a 51 mV rppd degeneration on both sides, which brings that to 8%.
xreference ib ib reference_source vss sg13_lv_nmos w=24u l=1u ng=1 m=1
xtail tail ib tail_source vss sg13_lv_nmos w=24u l=1u ng=1 m=6
xreference_degeneration reference_source vss vss rppd w=1u l=3.6u m=1
xtail_degeneration tail_source vss vss rppd w=1u l=3.6u m=6
xtail_mos common ib common_source vss sg13_lv_nmos w=24u l=1u ng=1 m=1
xtail_mos_degeneration common_source vss vss rppd w=1u l=3.6u m=1
xtail_second second_common ib second_source vss sg13_lv_nmos w=24u l=1u ng=1 m=1
xtail_second_degeneration second_source vss vss rppd w=1u l=3.6u m=1

* MOS DIFFERENTIAL STAGE
* The conducting input's gate sits at vdd, so its drain may fall only Vgs - Vdsat, about 0.5 V, below vdd. The loads are rhigh because its spread over the corners is 0.88 to 0.98 of typical against 0.90 to 1.12 for rppd, which leaves more of that room for the swing.
xinput_out stage_n out common vss sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
xinput_out_n stage out_n common vss sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
xload_stage vdd stage vss rhigh w=0.5u l=2.8u
xload_stage_n vdd stage_n vss rhigh w=0.5u l=2.8u

* RESTORING STAGE
* A second nMOS pair on pMOS diodes, whose currents are copied onto restored: up's copy pulls it up directly, down's through an nMOS mirror pulls it down. Its switching point is where the two copies balance, near the middle of the stage's swing, so it does not rest on a skewed inverter.
* The second pair's conducting input works in triode on its diode; keep it at w=2.5u, because a narrower one needs more Vgs and takes xtail_second below 50 mV of headroom at slow_1p08V_3p0V_125C.
xsecond_down down stage second_common vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
xsecond_up up stage_n second_common vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
xdiode_down down down vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdiode_up up up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* CURRENT COPIES
* The pull-down copy runs at 1:1 into a 1:3 nMOS mirror, since that branch carries current whenever y is high, while the pull-up copy at 2:1 draws none at rest.
xcopy_down mirror down vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xcopy_up restored up vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmirror mirror mirror vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpull_down restored mirror vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1

* OUTPUT INVERTER
xdrive restored y vdd vss cml_to_cmos_drive

.ends cml_to_cmos
