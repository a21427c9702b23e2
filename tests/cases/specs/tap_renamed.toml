# Tap under a name other than the template's tap cell

cell = "ilkeep_tap_2"
family = "tap"
