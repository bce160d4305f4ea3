* startup sample 3
.option seed=13 reltol=1e-4
.end
