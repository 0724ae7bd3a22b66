"""Sizing, netlists and layouts for low-current SKY130 5 V analog blocks."""
