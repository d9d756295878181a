"""Behavioural model of dowel-ladder, parameterised from block simulations."""
