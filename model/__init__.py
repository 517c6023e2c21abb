"""Gigdq model: `from model import gigdq_model as gm`."""
