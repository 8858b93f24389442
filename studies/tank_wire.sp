* ============================================================================
* tank_wire.sp   estimated tank wire loads for schematic runs
* ============================================================================
* Lumped estimate of the tank routing, 0.1 fF/um of metal 2 to 4, as the top
* held it before the core was drawn. The extracted core carries its own
* tank wiring, so only a configuration that simulates the core's schematic
* includes this file. Every bench instantiates the top as xdut.
cwire_tank_p    xdut.tank_p  vss   15f
cwire_tank_n    xdut.tank_n  vss   15f
