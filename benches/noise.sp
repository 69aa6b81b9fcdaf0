subring starving-current noise of the core alone, filter in and bypassed

.include ../cells/subring_core.spice
.include reference.spice
.include trim_drive.spice
.include noise_spectra.spice
.end
