* model core: branch currents of the core at forced, equal node voltages
* pair off: S, DA and X at ground
xdut 0 a b ta tb tc vref vrt 0 0 0 vref_core
va a 0 dc 0.6
vb b a dc 0
ir 0 vref dc 3.2u
