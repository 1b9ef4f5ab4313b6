* hs_core: input offset of errnull_hs_amp on the drawn errnull_hs_core

* the other leaves from their schematics, then the channel's offset deck
.include ../build/errnull_hs_output.spice
.include ../build/errnull_hs_bias.spice
.include hs_offset.sp
