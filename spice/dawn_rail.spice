* dawn_rail: capless 1.8 V LDO, product top
.include ldo_loop.spice

.subckt dawn_rail vin vref vout vss pg
xloop vin vss vref vout fb fb pg ldo_loop
.ends dawn_rail
