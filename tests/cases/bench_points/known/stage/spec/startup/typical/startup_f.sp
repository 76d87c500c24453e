* startup
.end
