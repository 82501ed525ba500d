An instance of a subcircuit that nothing defines
xdut a b c 0 missing_cell
.end
