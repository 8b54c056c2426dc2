* IBIAS fed as the bandgap's IPTAT: 0.4278 uA at 27 C, PTAT (doc/pierce.md, Bias), from a supply of its own
.param iptat_27 = 0.4278u
VDDB vddb 0 dc {vdd}
BIPTAT vddb ibias i = {iptat_27} * (temper + 273.15) / 300.15
