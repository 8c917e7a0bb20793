"""Design and measurement tools for the sacharvest RF energy harvester."""
