# Pole-zero analysis of busdrv

`gorvik predict` reads the open loop's poles from the .ac of busdrv's open copy. The first pole is the point where the magnitude falls 3 dB under its value at 1 Hz (`gorvik::predict::dominant`). The poles above it come from a least-squares fit of 1 + a1 s + a2 s^2 to the open loop over its first pole, from a quarter to four times the GBW (`gorvik::predict::upper`). Both are in lib/gorvik/predict.tcl. We ran ngspice's own pole-zero analysis (.pz) on the same copy to see whether it could give those poles directly. It cannot. On the open copy it returns one conjugate pair repeated 1318 times and reports success. On a copy with INN held by a source it finds the first pole but stops at its iteration limit, and most of what it returns lies in the right half plane.

## Runs

Every figure below was printed by `tclsh studies/pz/study.tcl` with ngspice 45 at tt_27 (inputs devices/sky130_acm.tcl, spec/busdrv.tcl, signoff/busdrv.limits.toml, signoff/busdrv.toml and cells/busdrv.spice). The driver writes each deck to build/study/pz/DECK/deck.cir and runs it as `ngspice -b deck.cir` in that folder, with the project's .spiceinit (num_threads=1) and the log in ngspice.log. The busdrv decks are built by `gorvik::bench::copy` and `gorvik::bench::deck`, so the kit's models are loaded section by section. Each control block runs `op` and then the analysis. No run has a time limit. The wall times below are from one run of the study, and open_pz took 68.7 to 82.6 s over the five runs made while the driver was written. Every figure these runs share, other than the times, was the same in each.

| Deck | Content | Analysis |
|---|---|---|
| rc | R1 1 kOhm from the source to N1, C1 1 nF at N1, R2 1 kOhm from N1 to N2, C2 1 nF at N2 | `pz in 0 n2 0 vol pol` |
| open | busdrv's open copy as `gorvik::predict::deck` builds it (`lopen_open` 1 MH from OUT to INN, `copen_open` 1 F from INN to ground, AC on INP) | `pz inp_open 0 out_open 0 vol pol` |
| held | the open copy with `lopen_open` and `copen_open` replaced by `vinn_open inn_open 0 0.9` | `pz inp_open 0 out_open 0 vol pol` |
| open_pz | the open copy | `pz inp_open 0 out_open 0 vol pz` |
| open_ac | the open copy, read by `gorvik::predict::opened`, `dominant` and `upper` and by `gorvik::figures::crossing`, as `gorvik predict` reads it | `ac dec 20 1 1e9` |
| held_ac | the held copy, read by `dominant`, `upper` and `gorvik::figures::crossing` | `ac dec 20 1 1e9` |

Every pz deck prints its roots with `print all`. The driver counts them, counts the distinct values as printed and takes their range.

## The RC ladder

The ladder's poles are -(3 ± sqrt 5)/2 /(RC), that is -2.618034e6 and -3.819660e5 rad/s. Deck rc returns exactly two poles, -2.618033989e6 and -3.819660113e5 rad/s, both real and within 1.3e-8 % of the closed form. So .pz itself works on a small circuit.

## busdrv

| Figure | open | held | open_pz |
|---|---|---|---|
| circuit equations | 1319 | 1319 | 1319 |
| OUT at the operating point (V) | 0.89999958 | 0.88720827 | 0.89999958 |
| poles printed | 1318 | 685 | 1318 |
| distinct poles | 2 | 521 | 2 |
| poles in the right half plane | 0 | 484 | 0 |
| real part (rad/s) | -4.588485e-3 | -1.0e10 to +1.069974e13 | -4.588485e-3 |
| imaginary part (rad/s) | ±1.0e8 | -1.0e12 to +1.0e12 | ±1.0e8 |
| least modulus (Hz) | 1.591549e7 | 861.7686 | 1.591549e7 |
| most repeated pole (rad/s) | -4.588485207e-3 ± 1.000000000e8 j, 659 times each | -8.623377432e6 ± 1.0e8 j, 83 times | as open |
| zeros printed | | | 1318 (1315 distinct, all real, 1045 positive) |
| ngspice's warning | none | Pole-zero iteration limit reached, giving up after 12275 trials | none |
| exit status | 0 | 0 | 0 |
| wall time (s) | 4.3 | 19.0 | 68.7 |

Deck open prints 1318 poles, one fewer than its circuit equations, and they take only two values. They are the conjugate pair -4.588485207e-3 ± 1.000000000e8 j rad/s (15.92 MHz), 659 times each. None of them is a pole of the amplifier. open_ac puts the first pole at 859.2 Hz and the fitted pair at 55.87 MHz. ngspice prints no warning and exits with status 0, so nothing but the values shows the failure. Asking for zeros as well (open_pz) returns the same 1318 poles and 1318 real zeros, 1045 of them positive, with moduli from 4.6e-21 to 2.7e13 rad/s.

Holding INN at 0.9 V (deck held) removes the 1 MH and 1 F of the opening and changes the result.

- The least pole is real at -5414.65 rad/s (861.77 Hz), 0.14 % above held_ac's -3 dB point of 860.56 Hz.
- The next seven poles of the left half plane are 1.128 MHz (real), 1.425 MHz (pair), 1.537 MHz (pair), 4.429 MHz and 5.304 MHz (real). These runs give nothing to check them against.
- No pole of the left half plane lies between half and twice the pair that held_ac's fit puts at 56.25 MHz.
- The search stopped at its iteration limit with 685 roots of 1318. Of these, 484 are in the right half plane and 83 repeat one value, and no flag tells them from the rest.

Deck held's OUT sits 12.8 mV under the common mode. INN is held at exactly 0.9 V, while the follower settles OUT 0.42 uV under INP (deck open), and the open loop's gain multiplies that difference. held_ac runs at the same point.

## The .ac measure

| Figure | open_ac | held_ac |
|---|---|---|
| gain at 1 Hz (dB) | 89.632 | 89.632 |
| first pole, -3 dB point (Hz) | 859.20 | 860.56 |
| crossover (Hz) | 18.632e6 | 18.644e6 |
| phase margin (degrees) | 72.03 | 71.85 |
| poles above the first, second-order fit (Hz) | 55.87e6 pair | 56.25e6 pair |

The two copies agree within 0.7 % on every figure, so holding INN in place of the opening moves the .ac measure very little. `gorvik predict` therefore keeps the open copy and its .ac. The -3 dB point and the second-order fit take one AC sweep of 181 points, and each either returns its figures or raises an error. ngspice's .pz on the same copy returns no pole of the amplifier and reports success.

## Not covered

- Only tt_27 was run.
- Only the voltage transfer from INP to OUT was asked for (`vol`), with `pol` and with `pz`. Current input (`cur`) and zeros alone (`zer`) were not run.
- No option of the pz search was changed, and the held copy's zeros were not asked for.
