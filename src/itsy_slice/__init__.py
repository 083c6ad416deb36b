"""itsy-slice: pitch-matched SDPL datapath slices and row cells for SKY130."""
__version__ = "0.1.0"
