* No input pad, in place of the esd_pad cell for the record without pads
.subckt esd_pad pad vdd vss
.ends esd_pad
