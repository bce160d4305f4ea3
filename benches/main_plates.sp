* bit 2's plates on the leaves' extraction, copied for the main bench
eplatep platep 0 xvco.xmacro.xcore.b2u0_platep 0 1
eplaten platen 0 xvco.xmacro.xcore.b2u0_platen 0 1
