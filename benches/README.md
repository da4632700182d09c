# benches

Plain ngspice decks, one per bench of the specification, that `signoff run` applies to the schematic and to the extracted block. None is written yet; each missing bench stands in signoff/pending.
