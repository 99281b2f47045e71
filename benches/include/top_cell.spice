* TOP CELL
xchip vdd 0 ibias inp ref out test tm1 tm0 gain1 gain0 lepbridgeamp
