# benches

Plain ngspice decks, one a bench of the specification, that `signoff run` applies to the schematic now and to the extracted block once it is laid out. Each instantiates busdrv by name, feeds it from `{vdd}`, joins VDDO, VSSO, VSSI and SO to SI through 0 V sources, and prints its figures as "name = value".

| Bench | Configuration | Figures |
|---|---|---|
| op.sp | unity-gain follower at 0.9 V with the specification's load and the 5 uA IBIAS reference from VDD | iq_ua (all of VDD's current), imn_ua (MN, from VSSO), imp_ua (MP, I(VDDO) - I(VSSI)), iout_min_ua (the smaller of the two), vout_v |

signoff/busdrv.toml sets `gminsteps=0` for every bench run: ngspice's direct iteration fails on the schematic's operating point, and its gmin stepping drove the xhigh_po resistor's behavioural body out of range on some mismatch samples, which voided their runs. Source stepping finds the same state. doc/attempts.md gives the runs.

The loop, psrr, settle, classab, swing, noise, offset, cmrr and couple benches are not written yet, and each stands in signoff/pending. tests/benches.test runs each deck on a stand-in of ideal sources (tests/cases/benches/standin.spice) and holds its figures to values worked out by hand.
