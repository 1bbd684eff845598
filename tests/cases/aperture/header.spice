* stand-in corner header for the aperture deck
.temp 27
.param vdd=1.2
