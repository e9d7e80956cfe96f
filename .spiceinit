* ngspice start-up for runs from the project root (block benches): as the sign-off tool's own
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
