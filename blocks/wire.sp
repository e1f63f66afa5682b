* WIRE LOAD OF EVERY LOCAL NET
.param cwire=0.15f
