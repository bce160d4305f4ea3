* startup sample 1
.option seed=11 reltol=1e-4
.end
