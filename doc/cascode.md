# Cascode bias generator

The cascode gates VCN and VCP of busdrv come from the series-device generator of Class AB CMOS Operational Amplifier for Low Supply Voltage (thesis), section 3.4. It biases the low-voltage cascode mirror of figure 3.4(a) (M1 to M4) so that the driven device M2 sits just above its saturation voltage. The generator of figure 3.5 has two branches, each fed with the mirror's current IB.

- MA5 is a diode at the mirror's unit, with MB5 under it on the same gate and MB7 under MB5. Its gate is VBIAS, the cascodes' gate.
- M6 is a diode at the unit with MA7 under it on the same gate, and that gate also drives MB7.

MA5 and M4 carry the same current at the same size, so M4's source, which is M2's drain, sits at MA5's source. M2's VDS is therefore the drop across MB5 and MB7.

## Equations

MB5, MB7 and MA7 are drawn at r times the unit. With alpha = 1 + 1/r each of MB5 and MB7 runs at a reverse level if and a forward level alpha if, so the pair drops (3.7)

VDS = 2 phi_t [sqrt(1 + alpha if) - sqrt(1 + if) + ln((sqrt(1 + alpha if) - 1) / (sqrt(1 + if) - 1))]

The saturation voltage of M2 at gain A = gms/gds is, from (3.5),

VDSsat = phi_t [ln(A) + sqrt(1 + if) - 1]

Equating the two gives alpha, and r = 1/(alpha - 1). The drop rises from zero at alpha = 1 without bound, so the root is bracketed and bisected. The limits of section 3.4 come out of the same code. At if = 1e6 r is 0.7995 (A = 10) and 0.7973 (A = 100), against 0.8 in strong inversion, and at if = 0.001 alpha is 3.161 and 9.980, against sqrt(A).

Both equations are taken at the source-side level if_s of the ACM table, because every term is a channel potential at a source or a drain (doc/acm.md). The review found VDSsat 23 to 34 % low on this kit at the gate-side level (case C-1).

The design gain A and the gain that checks saturation are separate. The design A only places VDS (A = 1000 in spec/busdrv.tcl), because the long-channel ACM model has no output conductance in saturation and the kit's gms/gds at that VDS is far lower (review case R1-5). The check reads gms/gds from the table's gds/ID and gms/ID at the corner, interpolated in log between levels and VDS points, and holds it to the check gain (20 in spec/busdrv.tcl). The VDS margin is the predicted VDS less the VDS where the table's gms/gds reaches the check gain.

`bin/gorvik cascode -device nfet_01v8 -length 1 -width 5 -if 6 -gain 1000 -check 20` prints, one "name = value" a line, alpha, r, the reference and series W/L, the gate-side level, the predicted VDS, VDSsat at the check gain by (3.5), the table's VDSsat at the check gain, the margin, gms/gds at the predicted VDS and whether it reaches the check gain. -corner picks the table's corner (default tt_27). A gain at or below 1, a level that is not positive, and a device, length, width or corner missing from the table are refused.

## Cells

`bin/gorvik cells` writes one generator cell for each polarity, cells/cascode_nfet.spice and cells/cascode_pfet.spice. The mirror and the generator's diodes are one finger of the mirror unit in spec/busdrv.tcl (L = 2 um, W = 3 um). IB puts the unit at the fitted level 3 at tt_27. That is 1.22 uA for the nfet and 0.59 uA for the pfet. In busdrv itself both generators run at 1 uA a unit, which is level 2.47 for the nfet and 5.1 for the pfet, and `gorvik size` sizes their ratios at those levels (doc/sizing.md). These cells therefore check the generator's law at the target density, not the block's two generators as drawn.

MB5, MB7 and MA7 are drawn as p parallel chains of c unit devices in series, so r = p/c, with p and c up to 8. A chain of units on one gate is the unit at c times its length in the ACM model, and it stays in the unit's model bin. The fraction nearest to r in log is drawn.

| Cell | level if_s at tt_27 | r for A = 1000 | drawn |
|---|---|---|---|
| cascode_nfet | 5.83 | 0.2187 | 1/5 |
| cascode_pfet | 12.42 | 0.2850 | 2/7 |

A first version of the generator drew the series devices as one finger at L = 4 um, the size nearest to r with its own specific current. The nfet's VDS then came out 20 % low at tt_27 and 34 % low at ss_m20 in a cellcheck run of that version (not committed), because the L = 4 um devices sit in another model bin whose source-side behaviour differs from the unit's. The chains removed the error.

## Checks in ngspice

`bin/gorvik cellcheck` (and tests/cells.test) runs each generator cell at tt_27, ss_m20 and ff_85 with ideal bias currents fixed at the tt_27 value and the mirror's output at 0.9 V. The prediction at each corner takes the level from that corner's specific current and the drawn r. M2's VDS must be within 15 % of the prediction, its gms/gds at least the check gain of 20, and the table's gms/gds at the simulated VDS within 10 % of ngspice's.

| Cell | Corner | VDS ngspice (mV) | VDS predicted (mV) | error | gms/gds ngspice | gms/gds from the table |
|---|---|---|---|---|---|---|
| cascode_nfet | tt_27 | 241.4 | 233.6 | +3.4 % | 124.6 | 125.1 |
| cascode_nfet | ss_m20 | 216.1 | 211.2 | +2.3 % | 119.3 | 118.7 |
| cascode_nfet | ff_85 | 272.5 | 262.4 | +3.8 % | 127.7 | 125.6 |
| cascode_pfet | tt_27 | 243.7 | 247.1 | -1.4 % | 159.1 | 158.8 |
| cascode_pfet | ss_m20 | 222.4 | 222.2 | +0.1 % | 153.2 | 147.7 |
| cascode_pfet | ff_85 | 267.7 | 271.8 | -1.5 % | 162.5 | 158.3 |

These figures are from `bin/gorvik cellcheck` on the committed cells. Tests cells-7.1 to cells-7.8 compare the table's VDS at gms/gds = 10, which `gorvik cascode` prints as vdssat_table, with the crossing of a 2 mV drain sweep for both devices at L = 1 um, W = 5 um, tt_27 and levels 1 to 30. The table lies 0 to 3.3 % under the sweep. The table's gms/gds was first interpolated linearly, which left the pfet at ss_m20 13 % under ngspice with the earlier 1/1 um unit. Interpolating the logarithm brought every point within 6.3 % for that unit, and within 3.7 % for the 3/2 um unit (pfet at ss_m20).

The planted bug tests/patches/cascode_gate_level.patch sizes and predicts the generator at the gate-side level. Test cells-4.1 applies it to a copy, and all six VDS rows must fail.
