* Stand-in for the cell netlist ($SIGNOFF_NETLIST) of the tests' own decks: they use no cell
