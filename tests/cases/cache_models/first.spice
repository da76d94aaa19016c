* parameters of the first section
