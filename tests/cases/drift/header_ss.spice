* drift tests: a stand-in for the corner header, holding only the line from which the drift part
* reads the process (its R-9 record lines); the kit itself is not included here
.param vdd=1.71
* .include /opt/pdk/sky130A/libs.tech/ngspice/corners/ss/parameters_fet_ss.spice
