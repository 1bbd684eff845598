* stand-in corner header for the noise decks
.temp 27
.param vdd=1.2
