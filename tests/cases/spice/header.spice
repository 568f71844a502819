* Stand-in for the corner header that signoff writes ($SIGNOFF_HEADER), for the tests' own decks:
* no models, only the supply parameter that deck bodies read
.param vdd=1.8
