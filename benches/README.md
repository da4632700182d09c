# benches

Plain ngspice decks, one a bench of the specification, that `signoff run` applies to the schematic now and to the extracted block once it is laid out. Each instantiates busdrv by name, feeds it from `{vdd}` with the 5 uA IBIAS reference from the same VDD, loads it with 5 pF in parallel with 10 kOhm returned to 0.9 V, joins VDDO, VSSO, VSSI and SO to SI through 0 V sources (the probes replace the link from SO to SI), and prints its figures as "name = value". No deck names a device or an inner node of busdrv, so every deck runs on the extracted netlist as it is.

| Bench | Configuration | Figures |
|---|---|---|
| op.sp | unity-gain follower at 0.9 V | iq_ua (all of VDD's current), imn_ua (MN, from VSSO), imp_ua (MP, I(VDDO) - I(VSSI)), iout_min_ua (the smaller of the two), vout_v |
| loop.sp | unity-gain follower, Middlebrook's probe in the feedback path (vinj in series from OUT to INN, iinj into INN), AC from 1 Hz to 1 GHz at 40 points a decade | gain_db (the loop gain at 1 Hz), gbw_mhz (the lowest 0 dB crossing), pm_deg (the least margin over every crossing), crossings, gm_db (where the phase first reaches -180 degrees), worst_mhz (the crossing of the least margin) |
| psrr.sp | unity-gain follower, AC on VDD and then on VSS, where VSS is a rail of its own that VSSO and VSSI join | vdd_100k_db, vdd_1m_db, vss_100k_db (each the inverse of the gain from the rail to OUT) |
| settle.sp | inverting amplifier of gain -1 about 0.9 V (100 kOhm input and feedback), output stepped from 0.4 to 1.4 V at 1 us and back at 3 us; beside it a unity-gain follower with a 10 mV input step at 1 us; 5 us of transient at a step of at most 2 ns | t_ns (the larger of the two edges), t_rise_ns, t_fall_ns (to 0.1 % of the step, from the input's edge), sr_rise_v_us, sr_fall_v_us (from 20 to 80 % of the step), imn_rise_ua, imp_rise_ua, imn_fall_ua, imp_fall_ua (the least MN and MP current while each edge lasts), isupply_peak_ua, overshoot_pct (of the follower's step) |
| classab.sp | Middlebrook's probe between SO and SI (vinj in series, iinj into SI), in the follower at rest and in the inverting amplifier at each output level from 0.15 to 1.65 V in 0.1 V steps, AC from 10 kHz to 1 GHz at 40 points a decade | classab_ugf_mhz, classab_pm_deg, classab_gm_db (each the least over rest and the 16 levels), classab_pm_at_v and classab_gm_at_v (the output level of the least margins, 0.9 V for rest), classab_crossings (the most crossings of any state), classab_pm_rest_deg and classab_pm_0p15_deg to classab_pm_1p65_deg (each state's margin) |

loop, settle and classab write their waveforms into the run folder with wrdata, and `tclsh bin/gorvik figures -bench NAME`, their post script in signoff/busdrv.toml, reads them there (lib/gorvik/figures.tcl). Middlebrook's loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2) from the voltage injection's Tv and the current injection's Ti. The phase of T is unwrapped from the lowest frequency, every 0 dB crossing is interpolated on log f, and a margin is 180 degrees plus the phase there. The settling time runs from the last point at which the input sat at its old level to the last time the output leaves the band of 1 mV around its final level. The final levels come from DC sweeps of the same deck at each input level. An edge that is still outside the band when the next edge starts has no settling time. The post script then prints every other figure, names the edge on its error output and exits 1, so signoff reports the run as giving no value.

signoff/busdrv.toml sets `gminsteps=0 noopiter` for every bench run. ngspice's direct iteration fails on busdrv's operating point, and its gmin stepping drove the xhigh_po resistor's behavioural body out of range on some mismatch samples, which voided their runs. Source stepping finds the same state, and noopiter goes to it at once. doc/attempts.md gives the runs.

The swing, noise, offset, cmrr and couple benches are not written yet, and each stands in signoff/pending. tests/benches.test runs each written deck on a stand-in of ideal elements (tests/cases/benches/) and holds its figures to values worked out by hand, and tests/schematic.test holds the loop and settle benches at tt_27 to gorvik predict's model, to (I0/2)/CC2 and to CC2's own current.
