* no subcircuit at all
