* 50 ohm kit-resistor load

* sense the load current, positive into the load
vsense out load dc 0
xload load out_ret 0 rsil w=4e-6 l=27.4e-6 m=1 b=0
