* Bench for a rank test: a burst bench
.end
