* ----------------------------------------------------------------------------
* steady.spice           preset macro for the steady-state benches
* ----------------------------------------------------------------------------

.include preset.spice
.include settings.spice
