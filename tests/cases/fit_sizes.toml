# Sizes that the tests read from the fit tables besides those of the menus of spec/cell8t.toml,
# taken from every table look-up of a whole pytest run at c1901b6

# gate capacitance against the oxide, tests/test_fit.py
[nfet_01v8]
sizes = [[2.0, 0.5]]
