* flatten case
.include model_params.spice
.include tests/cases/model_deck_part.spice
.param interval=7
.control
pre_osdi $ROOT/build/model/heron_readout.osdi
.endc
.end
