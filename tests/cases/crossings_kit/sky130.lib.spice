* Made-up kit library for tests/crossings.test: the wrapper file sits one include down, and one
* section has no wrapper
.lib tt
.param corner_factor=0
.include rescap/res_typical.spice
.endl tt
.lib bare
.param corner_factor=0
.include rescap/empty.spice
.endl bare
