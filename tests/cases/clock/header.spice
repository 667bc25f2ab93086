* corner header of the clock benches
.param vdd = 1.5
.param temp_c = 27
