# Out of reach: kickback onto 200 fF (planted for the unmet list's tests)

Row: kickback

## Analysis
A planted analysis: the charge an integrating pair needs to hold the noise row, and what the stage
pays to move it, set the least energy a decision can take.
Bound: 4.8 mV residue of the two source steps at best

## Attempt 1
Circuit: the first planted circuit.
Schematic: xschem/attempt_a.sch
Best figure: 732.1 mV (tt/27, CM 2.5 V)

## Attempt 2
Circuit: the second planted circuit.
Schematic: xschem/attempt_b.sch
Best figure: 270 mV (tt/27, CM 2.5 V)

## Attempt 3
Circuit: the third planted circuit.
Schematic: xschem/attempt_c.sch
Best figure: 23 mV (tt/27, CM 2.5 V)
