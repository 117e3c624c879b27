* start-up deck with a 2 us ramp from zero, for the datasheet tests
.param supply_start=0 supply_ramp=2u
.end
