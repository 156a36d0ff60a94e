* guard.inc on the stub core at -40 C

.temp -40
.include guard_stub.cir
