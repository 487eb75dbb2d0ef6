* Varsub 10 uA current reference

.include varsub_cores.spice
.include varsub_startup.spice
.include varsub_subtract.spice
.include varsub_output.spice

.subckt varsub VDD VSS EN IOUT
xcores VDD VSS EN en_b kick_a kick_b pa na pb nb pcb varsub_cores
xstartup VDD VSS EN en_b na nb kick_a kick_b varsub_startup
xsubtract VDD VSS en_b pa na pb x pcb varsub_subtract
xoutput VDD VSS EN en_b na x IOUT varsub_output

.ends varsub
