* Bench for a rank test: an off bench
.end
