[[spec]]
name = "clk_corners"
figure = "wake.clk_khz"
min = 7.2
max = 8.8
unit = "kHz"

[[spec]]
name = "startup_static"
figure = "startup.static_na"
max = 0.05
unit = "nA"

[[spec]]
name = "ready_time"
figure = "wake.ready_us"
min = 8
max = 8
