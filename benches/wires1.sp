* Wire-load scale, single
.param wirescale=1
