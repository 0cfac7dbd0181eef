"""gm/ID sizing, netlists and Magic layouts for duty-cycled analog blocks on IHP SG13G2."""

__version__ = "0.1.0"
