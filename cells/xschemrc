set XSCHEM_LIBRARY_PATH /usr/local/share/xschem/xschem_library
set lvs_netlist 1
set undo_type memory
