* sawlume -- hand-written; the core with its output buffer
* FB is the buffer's inverting input, tied to OUT here so that the
* loop-gain bench can break the feedback wire.

.subckt sawlume VDD VSS IBIAS EN X Y Z OUT
xcore VDD VSS IBIAS EN X Y Z IBUF ENB PDN sawlume_core
xbuf Z OUT OUT IBUF ENB PDN VDD VSS buffer
.ends sawlume
