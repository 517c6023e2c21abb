# Project xschemrc: the kit's own settings, the project's cells folder on the symbol path,
# and a top level netlisted as a .subckt (each cell is a subcircuit that the levels above use).
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/cells
set top_is_subckt 1
set spiceprefix 1
