* Next stage of the DAC, a diode-connected mirror input behind the ammeter vsense
vsense iout load 0
xload load load 0 0 sg13_hv_nmos w=120u l=1u ng=12    ; about 1.0 V at 1 mA, typical
cload load 0 1p                                      ; mirror gates and wiring that it feeds
