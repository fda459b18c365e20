stress test bench
vavdd avdd 0 1.2
xdut in out en avdd 0 pair
.end
