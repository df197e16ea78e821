* ----------------------------------------------------------------------------
* det.spice              output detector, divider and comparator
* ----------------------------------------------------------------------------

.subckt det VOUT VREF TRIP VDD VSS
xdiv   VOUT TAP  VSS           divider
xcomp  TAP  VREF TRIP VDD VSS  comp
.ends det
