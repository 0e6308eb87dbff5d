Noise case at the reference temperature
.temp 16.85
.end
