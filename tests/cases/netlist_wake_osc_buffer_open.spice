** wake_osc with the buffer input on a net that the ring does not drive
.subckt wake_osc VDD VSS OUT
xring ring VDD VSS osc_a
xbuf net1 OUT VDD VSS long_buffer
.ends

.subckt osc_a OUT VDD VSS
.ends

.subckt long_buffer IN OUT VDD VSS
.ends
