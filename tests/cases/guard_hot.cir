* guard.inc on the stub core at 125 C

.temp 125
.include guard_stub.cir
