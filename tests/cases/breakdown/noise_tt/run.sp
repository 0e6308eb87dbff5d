noise deck
.temp 16.85
.end
