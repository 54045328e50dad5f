* Header whose model file is missing
.include no_such_models.spice
.param vdd=1.8
