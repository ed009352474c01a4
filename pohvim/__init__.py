"""Pohvim phase shifter: gain law, measurements, production trim."""
