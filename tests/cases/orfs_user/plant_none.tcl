# The control of the planted faults: a design hook that changes nothing.
puts "plant_none: nothing planted"
