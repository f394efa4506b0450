# HBT current-mode cells

The kit ships no cell built on its npn13G2 HBT, so we design three small current-mode (CML) cells of our own. All three share one core: an npn13G2 pair at Nx = 1 steers a tail current between two rppd loads tied to vdd, and an lv nMOS tail copies the reference current that flows into ib. The cells run on the core supply vdd alone. Their netlists are cells/hbt/CELL.sp, each with a Verilog view beside it.

| cell | inputs | outputs | circuit |
|---|---|---|---|
| cml_buffer | a, a_n (CML) | z, z_n (CML) | the core |
| cml_to_cmos | a, a_n (CML) | y (CMOS) | the core, an lv nMOS differential stage on resistor loads with its own tail, and two inverters to y |
| cmos_to_cml | a (CMOS) | z, z_n (CML) | two inverters make a and its complement, which steer the core |

Every cell also has ib (50 uA sunk into the cell from a fixture source), vdd and vss. A CML pin switches with its complement, and z is a & !a_n in each view.

## Sizes

| instance | device | size | reason |
|---|---|---|---|
| xpair_a, xpair_a_n | npn13G2 | Nx = 1 | 300 uA is a tenth of the model's 3 mA limit at Nx = 1 |
| xload_z, xload_z_n (xload_out, xload_out_n in cml_to_cmos) | rppd | w = 1 um, l = 3.6 um | about 995 ohm at res_typ and 25 C, so 300 uA gives the 300 mV design swing at typ_1p2V_3p3V_25C |
| xreference | sg13_lv_nmos | w = 24 um, l = 1 um | the diode of the 50 uA reference |
| xtail | sg13_lv_nmos | w = 24 um, l = 1 um, m = 6 | six copies of the diode for 300 uA, wide enough to keep its Vdsat below 0.2 V at 125 C |
| xreference_degeneration, xtail_degeneration | rppd | w = 1 um, l = 3.6 um, m = 1 and 6 | 51 mV under both sides of the mirror |
| xtail_mos, xtail_mos_degeneration (cml_to_cmos) | sg13_lv_nmos, rppd | as the reference, m = 1 | a 50 uA copy for the MOS stage |
| xinput_out, xinput_out_n (cml_to_cmos) | sg13_lv_nmos | w = 1.25 um, l = 0.13 um | short and narrow, for the most room before the conducting input leaves saturation |
| xload_stage, xload_stage_n (cml_to_cmos) | rhigh | w = 0.5 um, l = 2.8 um | a stage swing of 0.42 to 0.49 V; rhigh moves less over the corners than rppd |
| restoring inverter (cml_to_cmos) | lv nMOS, lv pMOS | 0.15/5 um, 16/0.13 um with ng = 2 | skewed hard to the pMOS, so it switches inside the stage's half volt below vdd |
| driving inverter (cml_to_cmos) | lv nMOS, lv pMOS | 1.48/0.13 um, 2.24/0.13 um | drives y |
| input inverters (cmos_to_cml) | lv nMOS, lv pMOS | 0.74/0.13 um, 1.12/0.13 um | the size of sg13g2_inv_1; each base draws about 0.4 uA |

A tail whose lv nMOS ran at l = 0.5 um without degeneration moved its current by 15% between the two typical supplies, and the swing at slow_1p35V_3p0V_125C reached +21.8% of the design. l = 1 um with 51 mV of degeneration on both sides of the mirror brings the supply's effect down to 8%. More degeneration would take the tail's headroom at slow_1p08V_3p0V_125C below its 50 mV. The rest of the swing's spread follows the rppd corner, which a fixed reference cannot cancel.

The first cml_to_cmos put its MOS stage on a pMOS mirror. Its output-side input falls into triode whenever it pulls the stage low (Vds 0.042 V against a Vdsat of 0.246 V at typ_1p2V_3p3V_25C, and the same at every corner), as any mirror-loaded stage that swings to a rail does, so it missed the gate below. The stage therefore sits on resistor loads and swings only about half a volt below vdd, and a skewed inverter restores it.

## Operating point

`ecpadwear hbt` runs each cell's DC operating point at both input states at the kit's six corners, with cornerHBT.lib at hbt_typ, hbt_wcs or hbt_bcs beside the MOS and resistor sections of the corner. A CML input is driven by two cml_buffer stages, so it sits at a buffer's own levels, and the CMOS input of cmos_to_cml by a source at either rail. The gate reads the devices by their instance names (xpair, xtail, xinput) and fails a cell whose netlist lacks them.

| gate | bound |
|---|---|
| the conducting HBT's Vce | at least 0.3 V |
| the conducting HBT's Ic | within the model's stated range, 3 mA per unit of Nx, read from the header of sg13g2_hbt_mod.lib |
| every tail's Vds | at least 50 mV above its Vdsat (the PSP instance's vdss) |
| the conducting input of cml_to_cmos's MOS stage | Vds at least its Vdsat |
| a CML output's swing | within 20% of the 300 mV design, with the sense of the state |
| y | within 10% of vdd of the rail the state sets |
| the pair's swing by hand | within 2% of the conducting HBT's collector current times its load, run alone at that current at the corner |

Every cell passes every gate at all six corners, in runs 7e5c5909af72 (typ_1p2V_3p3V_25C), f1829b1eece2 (typ_1p5V_3p3V_25C), 9507306dc53e (slow_1p08V_3p0V_125C), d4e3c88ba96f (slow_1p35V_3p0V_125C), 14334236be7f (fast_1p32V_3p6V_m40C) and 496d4727e930 (fast_1p65V_3p6V_m40C). The worst figure of each gate:

| gate | worst figure | corner |
|---|---|---|
| HBT Vce | 0.403 V (cml_buffer, cml_to_cmos) | slow_1p35V_3p0V_125C |
| HBT Ic | 336.4 uA against 3 mA | fast_1p65V_3p6V_m40C |
| HBT tail headroom | 80 mV (cmos_to_cml) | slow_1p08V_3p0V_125C |
| MOS tail headroom | 71 mV | slow_1p08V_3p0V_125C |
| MOS input in saturation | Vds 0.288 V against Vdsat 0.243 V | typ_1p2V_3p3V_25C |
| CML swing | 279.1 mV (-7.0%) and 350.0 mV (+16.7%) | fast_1p32V_3p6V_m40C, slow_1p35V_3p0V_125C |
| y | at 0.000 V and at vdd | every corner |
| swing by hand | within 0.1 mV of the collector current through the load alone | every corner |

The lowest Vce, 0.403 V at slow_1p35V_3p0V_125C where the swing is largest, sits at the lower edge of the range over which the model was measured (0.4 to 2 V in its header), although well above the 0.3 V gate. The MOS stage's restoring inverter switches 71 mV above the stage's low level at fast_1p32V_3p6V_m40C, from a DC sweep of that inverter alone, which is the cell's thinnest margin. The gate does not hold that margin yet.

## Not built yet

The cells are not characterised: they have no transient tables, no pin capacitance, no leakage_power, no Liberty, no sign-off configuration and no CML-swap fault, and the CML path does not exist. A first transient of cml_to_cmos at typ_1p2V_3p3V_25C, from a standalone deck that is not kept, with 0.1 ns input edges and 20 fF on y, took 3.7 ns to raise y and 1.5 ns to lower it, nearly all of it in the skewed inverter's weak nMOS. cml_buffer's own delay in the same kind of deck was 17 ps, so the conversion sets any CML path's delay, and its design is not settled. signoff/pending lists what remains.
