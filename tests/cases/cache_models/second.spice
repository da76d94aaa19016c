* parameters of the second section
