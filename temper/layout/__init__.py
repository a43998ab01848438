"""Layout generation: geometry from the kit's rules, Magic Tcl from the placement."""
