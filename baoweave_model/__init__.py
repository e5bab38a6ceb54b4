"""Behavioural model of the Baoweave receive front end."""
