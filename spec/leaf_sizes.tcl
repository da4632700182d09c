# Provisional leaf sizes, until gorvik size writes this file from the ACM table.
# Lengths in um. fingers counts the unit's own gates, dummies not included.

pair_unit {w 5.0 l 1.0 fingers 2}
mim_unit  {w 10.0 l 10.0}
