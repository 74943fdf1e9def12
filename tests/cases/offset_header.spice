* parameters alone, no models
.param vdd=1.8
.param vcm=0.9
.param vrefp=1.1
.param vrefn=0.7
.param ibias=1e-05
