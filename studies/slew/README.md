# Slewing of busdrv's rising edge

The plan budgets slewing at (I0/2)/CC2, the current that the input pair can steer into the Y side over the Miller capacitor. With the tail at 8 uA and CC2 at two mim units (0.4152 pF) that is 9.63 V/us. The settle bench reads 15.37 V/us on the rising edge and 14.86 V/us on the falling edge at tt_27, so we looked at where CC2's current comes from while the output rises.

## Runs

`tclsh studies/slew/study.tcl` runs the settle bench twice at tt_27 on cells/busdrv.spice (run last on commit fe8addb), each deck made by `gorvik::bench::signoff` as signoff makes it, one ngspice process after the other in build/study/slew/free and build/study/slew/held (about 105 s in all). Both decks save the drain current of every finger of M6, M8 and M10 in the inverting copy, and write their sums with line S and OUT.

| Deck | Line S |
|---|---|
| free | the bench as it is, SO joined to SI through 0 V |
| held | SI driven by a source at the free run's operating point (0.6195 V), SO left to the selectors and the network |

The figures below are the means over the window in which OUT passes from 20 to 80 % of its 1 V step, each device's change taken against its current at 0.9 us, before the step. CC2's current is M10's less M8's, since both meet at SY with CC2.

| Deck | Slew (V/us) | Line S (V) | CC2 (uA) | M6 change (uA) | M8 change (uA) | M10 change (uA) |
|---|---|---|---|---|---|---|
| free | 15.37 | 0.6140 to 0.6432 | 6.37 | -3.80 | -3.32 | +3.05 |
| held | 10.63 | 0.6195 | 4.50 | -3.71 | -4.41 | +0.09 |

## Reading

- In both decks M6 gives up about 3.8 uA, close to I0/2, as the hand figure assumes.
- With S free, the selector lifts line S by up to 24 mV while MN turns off, and M9 and M10 each carry about 3 uA more. M10's extra current reaches SY and CC2 with the input pair's share, so CC2 carries 6.37 uA and the edge slews at 15.4 V/us.
- With S held, M10 stays put and CC2 carries 4.50 uA. That is M6's 3.71 uA and the 0.70 uA more that M8 gives up, which charges Y as it moves. The slew rate is then 10.63 V/us, 10.4 % over (I0/2)/CC2.
- With S held, the settle bench's post script reads 157.5 ns on the rising edge and 156.5 ns on the falling edge, with no ringing. The ring of the free rising edge therefore belongs to the class AB loop. The held deck is no design, because without its loop MN carries at least 61 uA while the output falls and the supply peaks at 1.56 mA.

tests/schematic.test holds the free bench's slew rate to (I0/2)/CC2 within 30 % (schematic-2.1, a listed miss in tests/misses) and to CC2's current over CC2 within 10 % (schematic-2.2).
