* DOUBLED WIRE LOAD OF EVERY LOCAL NET
.param cwire=0.30f
