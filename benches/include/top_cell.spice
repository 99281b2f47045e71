* TOP CELL
xchip vdd 0 ibias inp ref out test tm1 tm0 gain1 gain0 chop clk lepbridgeamp

* CHOPPED-MODE PINS
rchop chop_drive chop 1k
rclk clk_drive clk 1k
