"""Driver models: each arc's chain of stages, with table currents and the modified alpha-power law beside them."""


class DriverError(Exception):
    pass
