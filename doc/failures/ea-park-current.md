# aurel_ea: X park drew too much with EN low

The limiter that feeds the driver replica while EN is low was first eight pfet_01v8 w=0.42 l=20 in series, with their gates on EN. ea_park read 67 nA at tt and 98 nA at ff_hot, which is more than the few tens of nA we allow for parking X.

The chain is now twelve devices long. ea_park reads 45 nA at tt, 14 nA at ss_cold and 65 nA at ff_hot, with X parked at 0.44 V, 0.50 V and 0.38 V.
