two buffers of a pair
Vsup vdd 0 0.7
Xa in mid vdd 0 pair
Xb mid out vdd 0 pair
Rload out 0 1k
.end
