* Bench for a rank test: its run fails (failrun)
.end
