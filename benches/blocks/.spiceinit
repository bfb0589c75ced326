* Settings for running the block benches by hand, as the sign-off tool runs decks
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
