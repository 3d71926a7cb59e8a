* The integrator as the macro uses it: the OTA's inverting input joined to BUS at this level, so the
* stability bench alone can break the loop between the two ports of the drawn cell.
.subckt integrator_bus BUS VSTEP OUT RST TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VDD VSS
xintegrator BUS BUS VSTEP OUT RST TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VDD VSS integrator
.ends integrator_bus
