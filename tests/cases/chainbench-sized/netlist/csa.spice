* csa: stands in for the netlist, which the ngspice stub does not read
