** test case: wake_osc_schmitt with the long buffer still in place
.subckt wake_osc_schmitt VDD VSS OUT
xring ring VDD VSS osc_a
xbuf ring OUT VDD VSS long_buffer
.ends

.subckt osc_a OUT VDD VSS
.ends

.subckt long_buffer IN OUT VDD VSS
.ends
