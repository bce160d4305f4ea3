* startup sample 2
.option seed=12 reltol=1e-4
.end
