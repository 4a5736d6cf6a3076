planted for the unmet list's tests: a file named .sch that is not an xschem schematic
