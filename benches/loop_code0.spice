* ventrack loop gain with the tap gates held at code 0, an end of the trim range
.include benches/loop.spice
.param held_code=0
