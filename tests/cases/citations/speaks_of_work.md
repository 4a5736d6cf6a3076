# a planted project file that speaks of how the work was organised
Measured in the third session, as the brief asked.
