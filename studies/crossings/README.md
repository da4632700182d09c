# busdrv at the crossings of the specification's ranges

The specification pairs slow devices with high resistors and capacitors and fast devices with low ones. The passives' corner moves both loops as much as the devices do (MIM 1.78 to 2.23 fF/um^2, xhigh_po 1700 to 2300 ohm per square), so the other pairing is run here once, outside CI: ss devices with low resistors and capacitors, and ff devices with high ones, each at -20 and 85 C.

## Runs

crossings.trials holds the twelve trials. `sh studies/classab/run.sh studies/crossings/crossings.trials RESULTS` runs them through studies/classab/study.tcl, which makes each deck as signoff makes it with the edit `passives {RES CAP}` setting the corner's resistor and capacitor corners, on the committed schematic (cells/busdrv.spice, the sized schematic of commit 24029b0, which this change leaves as it is). The figures are read by the benches' own readers. The runs below were made on the files of the change that adds this note.

## Results

| Trial | Loop: GBW, PM, GM | classab: least PM, least GM | settle: worse edge, overshoot |
|---|---|---|---|
| ss, low R and C, -20 C | 20.34 MHz, 62.92 deg, 8.69 dB | 58.96 deg at 1.65 V, **5.996 dB** at 1.55 V | 336.2 ns, 15.4 % |
| ss, low R and C, 85 C | 16.59 MHz, 59.61 deg, 9.00 dB | 56.49 deg at 0.85 V, 7.87 dB | 422.5 ns, 16.2 % |
| ff, high R and C, -20 C | 14.23 MHz, 74.92 deg, 10.17 dB | 57.09 deg at 1.65 V, 6.62 dB | 326.9 ns, 5.7 % |
| ff, high R and C, 85 C | 11.96 MHz, 73.68 deg, 11.30 dB | 60.19 deg at 1.65 V, 7.99 dB | 465.7 ns, 4.6 % |

Every figure meets its row (gbw at least 10 MHz, pm at least 55 degrees, loop_gm and classab_gm at least 6 dB, classab_pm at least 55 degrees, settle at most 500 ns) except the class AB loop's gain margin at ss devices with low passives at -20 C, 5.996 dB against 6 dB. Low resistors and capacitors shrink RS CS and the filter's time constant, which lifts the class AB loop's crossing against the poles of the signal path, as ff_m20 does with its own low passives (6.08 dB in signoff's run of commit 24029b0). The miss is not mended here. It is named in signoff/pending under gorvik:study:crossings, which stays until it is mended or kept as a row.

The main loop is least at ss devices with low passives at 85 C (59.61 degrees, 9.00 dB): the low MIM corner shrinks CC2 and lifts the crossover to 16.6 MHz.
