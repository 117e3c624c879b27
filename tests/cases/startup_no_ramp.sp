* start-up deck whose sources start at their full value, for the datasheet tests
.param supply_start=1 supply_ramp=1u
.end
