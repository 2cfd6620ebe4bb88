* standin_header.spice : corner header stand-in, no kit models
.option seed=1
.temp 27
.param vdd=1.8
