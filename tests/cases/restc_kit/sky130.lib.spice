* Made-up kit library for tests/restc.test, with one section and none of the kit's models
.lib tt
.param MC_PR_SWITCH=0
.param corner_factor=1
.include continuous/parameters_res_nom.spice
.include continuous/models_resistors.spice
.endl tt
