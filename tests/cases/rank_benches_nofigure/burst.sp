* Bench for a rank test: its run prints no burst energy (nofigure)
.end
