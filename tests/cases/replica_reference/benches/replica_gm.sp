* stand-in replica bench
.end
