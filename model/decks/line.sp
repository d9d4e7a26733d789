model line: read delay line at every code, with its own start gate and load
.include $ROOT/benches/line.inc
.end
