* nc_blank_netlist, extracted by Magic


