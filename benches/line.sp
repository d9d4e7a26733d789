line: read delay line's own delay at every code
.include $ROOT/benches/line.inc

.control
save start_rd fire_r
* a step of 5 ps at most, so a code step of about 15 ps is resolved
tran 2p 48n 0 5p
wrdata line_waves.txt start_rd fire_r
.endc

.end
