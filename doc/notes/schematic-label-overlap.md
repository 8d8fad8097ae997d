# ad_comp: nets joined by overlapping instances

The cascodes were first placed on the same row as the eleven sink units, so their label pins fell on the coordinates of three sink instances. xschem joined those nets without a warning, three sinks ended up on the cascode nodes and the threshold read 22 mV. The cascodes were moved clear of the rows, and the bias, ad_pass and ad_comp schematics were checked for two labels on one coordinate.
