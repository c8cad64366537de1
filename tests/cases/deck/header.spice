* corner header
.temp 27
