* residual_header: stand-in for SIGNOFF_HEADER in the residual bench's tests (no kit models:
* the stand-in comparator is behavioural)
.param vdd=1.2
.param vcm=0.8
.temp 27
.option seed=1
