* wires.spice  estimated wire loads between blocks
