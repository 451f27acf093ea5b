A checked and signed-off folder written by hand for tests/test_datasheet.py (issue 56), no
simulation: results.json (schematic rows at tt, ff_125_3v6_cl_rn and both corners' lock points;
a pending row without a value, a failing row, limits that differ between the lock points'
cells), figures.json (the supply currents), signoff/signoff.json (post-layout rows at every
key but the PLL's row, a failing one; area, DRC counts of both decks, LVS verdict, rows in
spec false). Every number has four significant digits or fewer, so each printed cell reads its
figure exactly and a figure moved by half a unit of its fourth digit is just past it.
