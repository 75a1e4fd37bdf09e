"""Fitted driver models: the output stage of each arc in the modified alpha-power law."""
