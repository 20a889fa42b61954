// ---------------------------------------------------------------------------
// simulation.cpp  bin rule and instance removal on netlist text
// ---------------------------------------------------------------------------
#include "netlist/deck.h"
#include "netlist/netlist.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace gadrive::netlist {

namespace {

using detail::Deck;
using detail::Element;
using detail::Field;
using detail::Word;

// one replacement inside a physical line
struct Edit {
  std::size_t column;
  std::size_t length;
  std::string text;
};

std::string apply(const std::vector<std::string_view>& lines,
                  std::vector<std::vector<Edit>>& edits, const std::vector<bool>& dropped) {
  std::string text;
  bool first = true;
  for (std::size_t i = 0; i < lines.size(); ++i) {
    if (!dropped.empty() && dropped[i]) continue;
    if (!first) text += '\n';
    first = false;

    std::string line(lines[i]);
    auto& line_edits = edits[i];
    std::sort(line_edits.begin(), line_edits.end(),
              [](const Edit& a, const Edit& b) { return a.column > b.column; });
    for (const auto& edit : line_edits) line.replace(edit.column, edit.length, edit.text);
    text += line;
  }
  return text;
}

const Field* field_named(const Element& element, std::string_view key) {
  for (const auto& field : element.fields)
    if (detail::same_name(field.key.text, key)) return &field;
  return nullptr;
}

// ngspice 45 takes both bin edges within 1 nm (checked by running it)
constexpr double edge_tolerance = 1e-9;

bool fits(double value, double min, double max) {
  return std::abs(value - min) < edge_tolerance || std::abs(value - max) < edge_tolerance ||
         (min < value && value < max);
}

// ---------------------------------------------------------------------------
// Bin rule
// ---------------------------------------------------------------------------

class Binner {
 public:
  Binner(const Deck& deck, const ModelIndex& index, const std::string& source)
      : deck_(deck), index_(index), source_(source), edits_(deck.lines.size()) {}

  std::string run(std::vector<Substitution>* substitutions) {
    for (const auto& element : deck_.elements) check(element);
    if (substitutions) *substitutions = std::move(found_);
    return apply(deck_.lines, edits_, {});
  }

 private:
  void check(const Element& element) {
    const Subckt&   subckt   = deck_.library.subckts[element.subckt];
    const Instance& instance = subckt.instances[element.instance];
    if (instance.model.empty()) return;
    const char kind = instance.kind();
    if (kind == 'x' && deck_.library.find(instance.model)) return;

    const std::string device = detail::lower(instance.model);
    if (!index_.devices.count(device)) {
      if (is_kit_device(instance.model))
        detail::fail(source_, instance.line,
                     "unknown device model " + instance.model + " in instance " + instance.name +
                         " of " + subckt.name);
      if (kind == 'x')
        detail::fail(source_, instance.line,
                     "instance " + instance.name + " of " + subckt.name + " uses subckt " +
                         instance.model + ", which is not defined");
      return;
    }

    const auto bins = index_.bins.find(device);
    if (kind != 'x' || bins == index_.bins.end() || bins->second.empty()) return;
    bin(element, subckt, instance, bins->second);
  }

  double size_of(const Instance& instance, std::string_view key, const Field* field) const {
    if (!field)
      detail::fail(source_, instance.line,
                   "binned device instance " + instance.name + " has no " + std::string(key) + "=");
    const auto value = detail::number(field->value.text);
    if (!value)
      detail::fail(source_, instance.line,
                   "cannot evaluate " + std::string(key) + "=" + std::string(field->value.text) +
                       " of binned device instance " + instance.name);
    return *value;
  }

  void bin(const Element& element, const Subckt& subckt, const Instance& instance,
           const std::vector<Bin>& bins) {
    const Field* w_field = field_named(element, "w");
    const Field* l_field = field_named(element, "l");
    const Field* m_field = field_named(element, "m");
    const double w = size_of(instance, "w", w_field);
    const double l = size_of(instance, "l", l_field);
    const double m = m_field ? size_of(instance, "m", m_field) : 1.0;

    // instance already in a bin
    const double width  = w * kit_scale;
    const double length = l * kit_scale;
    for (const auto& bin : bins)
      if (fits(length, bin.lmin, bin.lmax) && fits(width, bin.wmin, bin.wmax)) return;

    // nearest width among the bins that hold the length
    const Bin* best          = nullptr;
    double     best_width    = 0;
    double     best_distance = std::numeric_limits<double>::infinity();
    for (const auto& bin : bins) {
      if (!fits(length, bin.lmin, bin.lmax)) continue;
      const double target   = std::clamp(width, bin.wmin, bin.wmax);
      const double distance = std::abs(target - width);
      if (distance < best_distance) {
        best          = &bin;
        best_width    = target;
        best_distance = distance;
      }
    }
    if (!best)
      detail::fail(source_, instance.line,
                   "l=" + std::string(l_field->value.text) + " of " + instance.name + " (" +
                       instance.model + ") lies outside every bin of the device");

    const std::string w_text = detail::format_number(best_width / kit_scale);
    const double      w_new  = *detail::number(w_text);
    const double      m_new  = m * w / w_new;
    const std::string m_text = detail::format_number(m_new);

    // rewrite w= and m= values only
    const Word& w_value = w_field->value;
    edit(w_value, w_value.column, w_value.text.size(), w_text);
    if (m_field)
      edit(m_field->value, m_field->value.column, m_field->value.text.size(), m_text);
    else
      edit(w_value, w_value.column + w_value.text.size(), 0, " m=" + m_text);
    found_.push_back({subckt.name, instance.name, instance.model, w, w_new, m, m_new, l});
  }

  void edit(const Word& word, std::size_t column, std::size_t length, const std::string& text) {
    edits_[static_cast<std::size_t>(word.line)].push_back({column, length, text});
  }

  const Deck&                    deck_;
  const ModelIndex&              index_;
  const std::string&             source_;
  std::vector<std::vector<Edit>> edits_;
  std::vector<Substitution>      found_;
};

}  // namespace

// ---------------------------------------------------------------------------
// Simulation text
// ---------------------------------------------------------------------------

std::string simulation_text(const std::string& hierarchy_text, const ModelIndex& index,
                            std::vector<Substitution>* substitutions) {
  return simulation_text(hierarchy_text, index, substitutions, "<hierarchy text>");
}

std::string simulation_text(const std::string& hierarchy_text, const ModelIndex& index,
                            std::vector<Substitution>* substitutions,
                            const std::string& source) {
  const Deck deck = detail::parse_deck(hierarchy_text, source);
  return Binner(deck, index, source).run(substitutions);
}

std::string simulation_text(const Library& library, const std::string& cell,
                            const ModelIndex& index,
                            std::vector<Substitution>* substitutions) {
  std::vector<int>  origin;
  const std::string text = detail::join_subckts(library, hierarchy(library, cell), &origin);
  const Deck        deck = detail::parse_deck(text, library.path, std::move(origin));
  return Binner(deck, index, library.path).run(substitutions);
}

// ---------------------------------------------------------------------------
// Instance removal
// ---------------------------------------------------------------------------

std::string remove_instance(const std::string& text, const std::string& subckt,
                            const std::string& instance) {
  const std::string source = "<netlist text>";
  const Deck        deck   = detail::parse_deck(text, source);
  const Subckt*     owner  = deck.library.find(subckt);
  if (!owner) detail::fail(source, 0, "no subckt " + subckt + " to remove " + instance + " from");

  for (const auto& element : deck.elements) {
    const Subckt& candidate = deck.library.subckts[element.subckt];
    if (&candidate != owner) continue;
    if (!detail::same_name(candidate.instances[element.instance].name, instance)) continue;

    std::vector<bool> dropped(deck.lines.size(), false);
    for (const int line : element.lines) dropped[static_cast<std::size_t>(line)] = true;
    std::vector<std::vector<Edit>> edits(deck.lines.size());
    return apply(deck.lines, edits, dropped);
  }
  detail::fail(source, 0, "no instance " + instance + " in subckt " + owner->name);
}

}  // namespace gadrive::netlist
