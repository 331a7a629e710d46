* doubled wire load for the margin study
.param cwire=0.30f
