* dawn_rail: capless 1.8 V LDO, product top
.include ldo_loop.spice

.subckt dawn_rail vin vref vout vss
xloop vin vss vref vout fb fb ldo_loop
.ends dawn_rail
