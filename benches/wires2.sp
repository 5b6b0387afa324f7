* Wire-load scale, doubled
.param wirescale=2
