# Out of reach: energy per decision (planted: its third attempt missing)

Row: energy

## Analysis
A planted analysis: the charge an integrating pair needs to hold the noise row, and what the stage
pays to move it, set the least energy a decision can take.
Bound: 0.7 pJ for a double-tail stage that holds the noise row

## Attempt 1
Circuit: the first planted circuit.
Schematic: xschem/attempt_a.sch
Best figure: 6.851 pJ (tt/27, CM 2.5 V)

## Attempt 2
Circuit: the second planted circuit.
Schematic: xschem/attempt_b.sch
Best figure: 10.8 pJ (tt/27, CM 2.5 V)

