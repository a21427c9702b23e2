# Garbled row template

[site
name = "ilkeep_7t"
width = 0.48
height = = 2.94

[rails]
layer = "Metal1
width = 0.30
