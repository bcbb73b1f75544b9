* made-up passive file that includes the wrappers
.include "wrappers.spice"
