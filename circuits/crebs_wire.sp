* crebs wire load
.param cwire=0.15f
