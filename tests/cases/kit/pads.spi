* subcircuit reader case, made-up cells
.include nokit_models.lib

.subckt inv a y params: w=1u
Xn y a 0 0 nokit_nmos w={w}
.ends inv

.SUBCKT NOKIT_TRIOUT vss vdd iovss iovdd C2P
+ C2P_EN PAD
Xdrive vdd vss c2p c2p_en pad drv
.ENDS NOKIT_TRIOUT

.subckt nokit_inout vss vdd iovss iovdd p2c
* ports go on after this comment
+ c2p c2p_en pad
Xdrive vdd vss c2p c2p_en pad drv
+ w=4u l=0.5u

Xin pad p2c inv
.ends

.subckt nokit_out vss vdd iovss iovdd c2p pad
Xdrive vdd vss c2p vdd pad drv
.ends nokit_out

.subckt nokit_in vss vdd iovss iovdd p2c pad
Xin pad p2c inv
.ends nokit_in
