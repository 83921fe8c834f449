* switching run at tt (test input)
.include cells.spice
xdut ant tx rx txen rxen vdd vddh 0 ottis
.end
