* header stand-in: no models, the fake simulators never read it
.param vdd=1.5
