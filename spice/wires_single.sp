* single wire load on every local net
.param cwire=0.15f
