// ---------------------------------------------------------------------------
// hierarchy.cpp  netlist reading and subcircuit hierarchy
// ---------------------------------------------------------------------------
#include "netlist/deck.h"
#include "netlist/netlist.h"

#include <cctype>
#include <unordered_map>

namespace gadrive::netlist {

// ---------------------------------------------------------------------------
// Netlist
// ---------------------------------------------------------------------------

char Instance::kind() const {
  if (name.empty()) return 0;
  return static_cast<char>(std::tolower(static_cast<unsigned char>(name.front())));
}

const std::string* Instance::param(std::string_view key) const {
  for (const auto& parameter : params)
    if (detail::same_name(parameter.key, key)) return &parameter.value;
  return nullptr;
}

const Subckt* Library::find(const std::string& name) const {
  const auto at = positions.find(detail::lower(name));
  if (at != positions.end() && at->second < subckts.size() &&
      detail::same_name(subckts[at->second].name, name))
    return &subckts[at->second];

  // positions may be stale if the caller edited subckts
  for (const auto& subckt : subckts)
    if (detail::same_name(subckt.name, name)) return &subckt;
  return nullptr;
}

Library read_spice(const std::string& path) {
  const std::string text = detail::read_file(path);
  return read_spice_text(text, path);
}

Library read_spice_text(const std::string& text, const std::string& source) {
  return std::move(detail::parse_deck(text, source).library);
}

bool is_kit_device(std::string_view model) {
  return detail::starts_with_name(model, "sky130_fd_pr__");
}

// ---------------------------------------------------------------------------
// Hierarchy
// ---------------------------------------------------------------------------

namespace {

class Walker {
 public:
  explicit Walker(const Library& library) : library_(library) {}

  std::vector<std::string> run(const std::string& cell) {
    const Subckt* top = library_.find(cell);
    if (!top) detail::fail(library_.path, 0, "no subckt " + cell);
    visit(*top);
    return order_;
  }

 private:
  enum class State { unseen, open, done };

  void visit(const Subckt& subckt) {
    state_[&subckt] = State::open;
    for (const auto& instance : subckt.instances) {
      if (instance.kind() != 'x') continue;
      const Subckt* child = library_.find(instance.model);
      if (!child) {
        if (is_kit_device(instance.model)) continue;
        detail::fail(library_.path, instance.line,
                     "instance " + instance.name + " of " + subckt.name + " uses subckt " +
                         instance.model + ", which is not defined");
      }
      const State state = state_[child];
      if (state == State::open)
        detail::fail(library_.path, instance.line,
                     "instance " + instance.name + " of " + subckt.name + " makes " +
                         child->name + " contain itself");
      if (state == State::unseen) visit(*child);
    }
    state_[&subckt] = State::done;
    order_.push_back(subckt.name);
  }

  const Library&                           library_;
  std::unordered_map<const Subckt*, State> state_;
  std::vector<std::string>                 order_;
};

}  // namespace

std::vector<std::string> hierarchy(const Library& library, const std::string& cell) {
  return Walker(library).run(cell);
}

namespace detail {

std::string join_subckts(const Library& library, const std::vector<std::string>& names,
                         std::vector<int>* origin) {
  std::string text;
  for (std::size_t i = 0; i < names.size(); ++i) {
    const Subckt* subckt = library.find(names[i]);
    if (i > 0) {
      text += '\n';
      if (origin) origin->push_back(0);
    }
    for (std::size_t k = 0; k < subckt->lines.size(); ++k) {
      text += subckt->lines[k];
      text += '\n';
      if (origin) origin->push_back(subckt->first_line + static_cast<int>(k));
    }
  }

  // the piece after the last newline
  if (origin) origin->push_back(0);
  return text;
}

}  // namespace detail

std::string hierarchy_text(const Library& library, const std::string& cell) {
  return detail::join_subckts(library, hierarchy(library, cell), nullptr);
}

}  // namespace gadrive::netlist
