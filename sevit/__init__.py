"""Sizing, layout and sign-off of a read-decoupled 8T SRAM tile on SKY130."""
